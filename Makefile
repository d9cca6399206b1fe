CELLS := cg_stage bias_gen follower mixer_port input_coil
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODELS := plait_cg plait_follower
OSDI := $(MODELS:%=build/osdi/%.osdi)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= 4
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_hot
SWEEP_CODES := 0,1,2,3,4,5,6,7
DATASHEET ?= doc/datasheet.md
SLOPE_LEVELS := 20m,6.3246m,2m
SLOPE_STARTS := 300n,700n,1100n
SLOPE_FLOOR_LEVELS := 632.46u,200u
SLOPE_FLOOR_START := 700n
SPECTRUM_CORNERS ?= tt
CASCODE_VG := 0.65,0.66,0.67,0.68,0.69,0.70,0.71,0.72,0.73,0.74,0.75,0.76,0.77,0.78,0.79
COMMIT := $(shell git describe --always --dirty --abbrev=7)

.PHONY: all netlists layout merged osdi sim test unit signoff sweep sweetspot cascode curves slope mos compression spectrum clean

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
	signoff extract signoff/plait.toml cg_stage
	$(PYTHON) -m plait.fingers build/extracted/cg_stage.spice $@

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

sweep: netlists layout merged
	@rm -rf build/sweep
	# Rows may miss away from code 4, so the run's verdict is not the sweep's; a run that gave no data fails below.
	-signoff sim signoff/plait.toml twotone noise --corner $(SWEEP_CORNERS) --at trim_code=$(SWEEP_CODES) --samples 0 -j $(JOBS) --out build/sweep
	$(PYTHON) -m plait.sweep build/sweep/spec doc/trim_sweep.png doc/design_notes.md

sweetspot: netlists layout merged
	@rm -rf build/sweetspot
	$(PYTHON) -m plait.sweetspot run --jobs $(JOBS) --out build/sweetspot
	$(PYTHON) -m plait.sweetspot report build/sweetspot doc/sweet_spot.png $(DATASHEET)

curves: netlists layout merged
	@rm -rf build/curves
	signoff sim signoff/plait.toml ac noise --corner $(SWEEP_CORNERS) --samples 0 -j $(JOBS) --out build/curves
	$(PYTHON) -m plait.curves build/curves/spec doc/frequency_response.png doc/datasheet.md "make curves" $(COMMIT)

# The tone levels are -30, -40 and -50 dBm per tone, each with three window starts, and the floor levels -60 and -70 dBm.
slope: netlists layout merged
	@rm -rf build/slope build/slope_floor
	signoff sim signoff/plait.toml twotone --corner tt --samples 0 --at tone_amplitude=$(SLOPE_LEVELS) --at window_start=$(SLOPE_STARTS) -j $(JOBS) --out build/slope
	# The floor levels miss the IIP3 rows by design, so their verdict is ignored and a run that gave no data fails in plait.slope.
	-signoff sim signoff/plait.toml twotone --corner tt --samples 0 --at tone_amplitude=$(SLOPE_FLOOR_LEVELS) --at window_start=$(SLOPE_FLOOR_START) -j $(JOBS) --out build/slope_floor
	$(PYTHON) -m plait.slope build/slope/spec build/slope_floor/spec $(DATASHEET) "make slope" $(COMMIT)

mos: netlists layout merged
	@rm -rf build/mos
	signoff sim signoff/plait.toml sweep_m1 ac --corner tt --samples 0 -j $(JOBS) --out build/mos
	$(PYTHON) -m plait.mos_points build/mos/spec xschem/cg_stage.sch doc/mos_points.png $(DATASHEET) "make mos" $(COMMIT)

# M1 and M2 alone at tt swept over VG, with OUTS held, loaded by 549 ohm from 1.8 V, and loaded with no drain junction on M2.
cascode: netlists
	@rm -rf build/cascode_held build/cascode_load build/cascode_no_junction
	signoff sim signoff/plait.toml twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) -j $(JOBS) --out build/cascode_held
	signoff sim signoff/plait.toml twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) --at load=549 --at vouts=1.8 -j $(JOBS) --out build/cascode_load
	signoff sim signoff/plait.toml twotone_cascode --corner tt --schematic --at vg=$(CASCODE_VG) --at load=549 --at vouts=1.8 --at m2_drain=0 -j $(JOBS) --out build/cascode_no_junction
	$(PYTHON) -m plait.sweetspot pair build/cascode_held build/cascode_load build/cascode_no_junction --datasheet $(DATASHEET) --source "From \`make cascode\` on $(COMMIT), the twotone_cascode bench at tt and -40 dBm per tone."

# A corner that fails is still written into the datasheet, so the report gives the verdict.
compression: netlists layout merged osdi
	@rm -rf build/compression
	-signoff sim signoff/plait.toml compression --corner $(SWEEP_CORNERS) --samples 0 -j $(JOBS) --out build/compression
	$(PYTHON) -m plait.longruns report compression build/compression/spec doc/compression.png $(DATASHEET) "make compression" $(COMMIT) $(SWEEP_CORNERS)

spectrum: netlists layout merged osdi
	@rm -rf build/spectrum
	-signoff sim signoff/plait.toml spectrum --corner $(SPECTRUM_CORNERS) --samples 0 -j $(JOBS) --out build/spectrum
	$(PYTHON) -m plait.longruns report spectrum build/spectrum/spec $(DATASHEET) "make spectrum" $(COMMIT) $(SPECTRUM_CORNERS)

clean:
	rm -rf build
