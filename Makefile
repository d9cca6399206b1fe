CELLS := cg_stage bias_gen follower mixer_port input_coil
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODELS := plait_cg plait_follower
OSDI := $(MODELS:%=build/osdi/%.osdi)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= 4
DATASHEET ?= doc/datasheet.md
NOTES ?= doc/design_notes.md
PICTURES ?= doc

# RECORDS
CORNERS ?= tt,ss_cold,ss_hot,ff_hot
CODES ?= 0,1,2,3,4,5,6,7
IREFS ?= 96u,100u,104u
SLOPE_LEVELS := 20m,6.3246m,2m
SLOPE_STARTS := 300n,700n,1100n
SLOPE_FLOOR_LEVELS := 632.46u,200u
SLOPE_FLOOR_START := 700n
SPECTRUM_CORNERS ?= tt
CASCODE_VG := 0.65,0.66,0.67,0.68,0.69,0.70,0.71,0.72,0.73,0.74,0.75,0.76,0.77,0.78,0.79
# SIM_OPTIONS=--schematic runs every block from its schematic, where a drawn block is not ready.
SIM_OPTIONS ?=
SIM := signoff sim signoff/plait.toml $(SIM_OPTIONS)
VIEW := $(if $(findstring --schematic,$(SIM_OPTIONS)),every block from its schematic,cg_stage extracted)
COMMIT := $(shell git describe --always --dirty --abbrev=7)
SOURCE = From \`make $@\` on $(COMMIT), $(VIEW).

.PHONY: all netlists layout merged osdi wires sim test unit signoff sweep cascode curves slope mos compression spectrum clean

all: netlists osdi

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, so make one first.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

layout: build/gds/cg_stage.gds

merged: build/merged/cg_stage.spice

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "no OSDI from $<"; exit 1; }

# Magic exits 0 after a script error, so the old GDS goes first and a missing one fails.
build/gds/cg_stage.gds: layout/cg_stage.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/cg_stage.log 2>&1
	@test -s $@ || { cat build/gds/cg_stage.log; echo "no layout from $<"; exit 1; }

# The macro's rows run on Magic's capacitance extraction with the parallel fingers of each device merged, which signoff matches against the schematic.
build/merged/cg_stage.spice: build/gds/cg_stage.gds build/netlist/cg_stage.spice plait/fingers.py
	signoff extract layout/extract_c.toml cg_stage
	$(PYTHON) -m plait.fingers build/extracted/cg_stage.spice $@

# Wire resistance of VG, VCAS and RFIN and of the capacitors' plane, from the rc extraction that signoff/cg_stage.toml signs off on.
wires: netlists layout
	signoff extract signoff/cg_stage.toml cg_stage
	$(PYTHON) layout/net_resistance.py build/extracted/cg_stage.spice

sim: netlists layout merged
	signoff sim signoff/plait.toml function --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout merged osdi
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlists unit signoff

# Rows miss away from code 4, so the runs' verdicts are not the sweep's, and a run that gave no data fails in plait.trim.
# -40 dBm settles later than -30 dBm, so its window starts at 600 ns (design notes, two-tone window).
sweep: netlists layout merged
	@rm -rf build/sweep
	-$(SIM) sweep_m1 --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/sweep/sweep_m1
	-$(SIM) twotone --corner $(CORNERS) --samples 0 --at trim_code=$(CODES) --at iref=$(IREFS) --at tone_amplitude=20m --at window_start=300n -j $(JOBS) --out build/sweep/twotone_30dbm
	-$(SIM) twotone --corner $(CORNERS) --samples 0 --at trim_code=$(CODES) --at iref=$(IREFS) --at tone_amplitude=6.3246m --at window_start=600n -j $(JOBS) --out build/sweep/twotone_40dbm
	-$(SIM) noise --corner $(CORNERS) --samples 0 --at trim_code=$(CODES) -j $(JOBS) --out build/sweep/noise
	$(PYTHON) -m plait.trim build/sweep $(DATASHEET) $(NOTES) $(PICTURES)/sweet_spot.png $(PICTURES)/trim_sweep.png "$(SOURCE)" $(CORNERS) $(CODES) $(IREFS)

curves: netlists layout merged
	@rm -rf build/curves
	$(SIM) ac noise --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/curves
	$(PYTHON) -m plait.curves build/curves $(PICTURES)/frequency_response.png $(DATASHEET) "$(SOURCE)" $(CORNERS)

# The tone levels are -30, -40 and -50 dBm per tone, each with three window starts, and the floor levels -60 and -70 dBm.
# The rows are judged at every level, where -50 dBm and the floor levels miss the IIP3 rows by design, so the verdicts are ignored and a run that gave no data fails in plait.slope.
slope: netlists layout merged
	@rm -rf build/slope build/slope_floor
	-$(SIM) twotone --corner tt --samples 0 --at tone_amplitude=$(SLOPE_LEVELS) --at window_start=$(SLOPE_STARTS) -j $(JOBS) --out build/slope
	-$(SIM) twotone --corner tt --samples 0 --at tone_amplitude=$(SLOPE_FLOOR_LEVELS) --at window_start=$(SLOPE_FLOOR_START) -j $(JOBS) --out build/slope_floor
	$(PYTHON) -m plait.slope build/slope build/slope_floor $(DATASHEET) "$(SOURCE)"

mos: netlists layout merged
	@rm -rf build/mos
	$(SIM) sweep_m1 ac --corner tt --samples 0 -j $(JOBS) --out build/mos
	$(PYTHON) -m plait.mos_points build/mos xschem/cg_stage.sch $(PICTURES)/mos_points.png $(NOTES) "$(SOURCE)"

# M1 and M2 alone at tt swept over VG, with OUTS held, loaded by 549 ohm from 1.8 V, and loaded with no drain junction on M2.
cascode: netlists
	@rm -rf build/cascode_held build/cascode_load build/cascode_no_junction
	$(SIM) twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) -j $(JOBS) --out build/cascode_held
	$(SIM) twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) --at load=549 --at vouts=1.8 -j $(JOBS) --out build/cascode_load
	$(SIM) twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) --at load=549 --at vouts=1.8 --at m2_drain=0 -j $(JOBS) --out build/cascode_no_junction
	$(PYTHON) -m plait.cascode $(NOTES) "From \`make $@\` on $(COMMIT), M1 and M2 from kit devices." tt build/cascode_held build/cascode_load build/cascode_no_junction

# A corner that fails is still written into the datasheet, so the report gives the verdict.
compression: netlists layout merged osdi
	@rm -rf build/compression
	-$(SIM) compression --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/compression
	$(PYTHON) -m plait.longruns report compression build/compression $(DATASHEET) "$(SOURCE)" $(CORNERS) $(PICTURES)/compression.png

spectrum: netlists layout merged osdi
	@rm -rf build/spectrum
	-$(SIM) spectrum --corner $(SPECTRUM_CORNERS) --samples 0 -j $(JOBS) --out build/spectrum
	$(PYTHON) -m plait.longruns report spectrum build/spectrum $(DATASHEET) "$(SOURCE)" $(SPECTRUM_CORNERS)

clean:
	rm -rf build
