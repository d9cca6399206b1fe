# PLAIT

PLAIT is a common-gate low-noise amplifier hard macro on SKY130 for an 863 to 928 MHz receiver. The port drives the source of an nfet_01v8 input device through an off-chip coil, a cascode and a res_high_po load set the gain, and a MIM-coupled source follower drives the RF port of a passive mixer. A replica bias generator copies a bench current of 100 uA, with a 3-bit static trim, into the current density of the input device. The technique comes from the common-base SiGe HBT biased at its linearity sweet spot, where the third-order nonlinear current cancels, carried over to MOS devices.

```
 port 50R ──┬── RFIN ──[M1 CG]──[M2 cascode]──┬── OUTS ──||── [M5 follower] ── RFOUT ──[M7 ~100R]──┬── 1 pF MIM
            │              │ VG       │ VCAS  RL, RS on GAIN      Cc       │ VFG      │ VBF (M6 sink)      VSS
        input_coil     ┌───┴──────────┴──────────────────────────────────┴──────────┴──┐
        60 nH, Q = 15  │                      bias_gen                                  │◄── IREF, TRIM2..0, EN
          to VSS       └────────────────────────────────────────────────────────────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RFIN | input | source of M1, returned to VSS by the input coil |
| RFOUT | output | follower output, 0.54 to 0.58 V DC over the corners when on, into the mixer's RF port |
| IREF | input | bench current, 100 uA into the pin |
| TRIM2, TRIM1, TRIM0 | input | static trim of the M1 current, 0.97 mA at code 0 plus 0.087 mA a code at tt, code 4 (100) is the mid code |
| EN | input | high runs the macro, low powers it down with no bias current and RFOUT floating |
| GAIN | input | high gives full gain, low 6 dB less with the input match kept |

## Results

Figures at code 4 and 100 uA from the whole `signoff run signoff/plait.toml` in `.ci/run` on a clean clone of 480e8ca, which ended SIGNOFF PASS, as did signoff/cg_stage.toml and signoff/crossings.toml. cg_stage (M1 to M4, RL and the bias filter) is drawn and every row runs on its extraction (capacitance only). bias_gen, the follower and the bench loads are simulated from their schematic netlists with the estimated wire loads between blocks. The command's notes word the stretch rows "met on the schematic" even so, while its other notes name bias_gen, the follower and the bench loads as the blocks simulated with no layout extracted.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst-corner margin |
|---|---|---|---|---|---|---|
| Gain, available port voltage to RFOUT, 915 MHz (dB) | at least 10 | 15.72 | 16.38 | 15.43 | 14.99 | 4.99 (ff_hot) |
| S11, worst over 863 to 928 MHz (dB) | at most -9 | -18.8 | -14.2 | -23.1 | -28.6 | 5.19 (ss_cold) |
| NF at 915 MHz (dB) | at most 5.5 | 4.12 | 3.15 | 5.05 | 4.94 | 0.45 (ss_hot) |
| IIP3, 910 and 915 MHz at -30 dBm (dBm) | at least -8 (tt), -11 | 0.04 | -2.69 | -3.12 | -0.27 | 8.04 (tt), 7.88 (ss_hot) |
| IIP3 stretch, tt (dBm) | at least -3 | 0.04 | | | | 3.04 |
| Supply current with IREF (mA) | at most 8 | 6.63 | | | | 1.37 |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 1.82 | 1.79 | 1.86 | 1.81 | 0.79 (ss_cold) |
| Gain from power-up, transient (dB) | at least 10 | 15.73 | 16.49 | 15.52 | 14.98 | 4.98 (ff_hot) |
| Mismatch yield, 30 samples (schematic rows, extracted core) | at least 0.9 | | 1.0 | | | 0.1 (30 of 30) |
| Least VDS of M2 under two tones (V), project row | at least 0.25 | 0.63 | 0.37 | 0.31 | 0.88 | 0.06 (ss_hot) |
| Model IIP3 against the transistors' (dB) | at most 1.5 | 0.04 | 0.17 | 0.38 | 0.02 | 1.12 (ss_hot) |
| P1dB from the model, stretch (dBm) | at least -18 | -11.6 | -13.7 | -14.3 | -11.8 | 3.7 (ss_hot) |

- The model's rows are the same in `signoff sim signoff/plait.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on 791548d. The fifth attempt, which adds the charge at OUTS against OUTS, met the row at every corner (doc/design_notes.md).
- Those model figures compared a two-tone run made before the clip was fitted (design review R23). On the delivered parameters the model bench reads 0.70 dB at tt (`signoff sim signoff/plait.toml model --corner tt --samples 0 --schematic --out build/model` on d6cafbc, every block from its schematic). The final CI run gives the other corners.
- The stage alone (IIP3 at OUTS) gives 1.81, -0.11, -0.39 and 2.09 dBm at tt, ss_cold, ss_hot and ff_hot in the same run. The follower takes 1.8 to 2.7 dB off it, which misses our target of 1.5 dB (see doc/design_notes.md).
- The spread of M1's current over the 30 mismatch samples (sigma over mean, from the coil's DC drop at ss_cold) is 0.056, which misses its stretch row of 0.05. It gates nothing.
- Code 4 sits above the third-order null of the input stage, not on it, for the noise figure at the hot corners. The null lies below code 0 at every corner (see doc/design_notes.md and signoff/pending).
- signoff/crossings.toml holds the crossings of the specification's ranges (slow and fast devices against low and high R and C, low supply) with the rows of S11, gain, NF and the transient gain. It ends SIGNOFF PASS in CI, worst NF 5.26 dB at ss, 1.62 V, 85 C, low R and C.
- signoff/cg_stage.toml judges the drawn core alone: zero DRC errors, an LVS match and the S11 row on the extracted cell at every corner. It ends SIGNOFF PASS.

## Open items

signoff/pending holds what is not met, and CI prints it before every run. As it stands:

| Key | Why it is open |
|---|---|
| sweet_spot_at_mid_code | code 4 sits above the stage's third-order null for the noise figure at ss_hot, and the null lies below code 0 at every corner |

The datasheet (doc/datasheet.md) holds the pins, the operating conditions, the modes, the results per mode and corner, the trim, the curves and the layout. The design notes (doc/design_notes.md) hold how each figure was reached, the sweet spot against the Volterra calculator and the step from the SiGe sweet spot to the MOS device, and the design review (doc/design_review.rst) every finding with the test or run that covers it.

## Use

```
make signoff  # the main job: netlists, layout and the Verilog-A model, then signoff run on every configuration in signoff/
make test     # the tests: unit tests, then the same sign-off (CI runs this)
```

| Target | What it runs | What it writes |
|---|---|---|
| `make`, `make all` | the netlists and the Verilog-A model | build/netlist, build/osdi |
| `make netlists` | xschem on every leaf cell | build/netlist/CELL.spice |
| `make layout` | Magic on layout/cg_stage.tcl | build/gds/cg_stage.gds |
| `make merged` | `signoff extract` of the drawn core on capacitance only, then plait/fingers.py | build/merged/cg_stage.spice, the netlist the macro's rows run on |
| `make wires` | `signoff extract` of the core on rc, then layout/net_resistance.py | the resistance of VG, VCAS, RFIN and the capacitors' plane on the terminal |
| `make osdi` | OpenVAF on model/*.va | build/osdi/*.osdi |
| `make sim` | the function bench at tt | the bench's figures on the terminal |
| `make unit` | `python3 -m pytest -q tests` | nothing |
| `make signoff` | netlists, layout, merged, osdi, then `signoff run` on every configuration in signoff/, after printing signoff/pending | build/signoff/NAME/report.json and each tool's log |
| `make test` | netlists, the unit tests, then `make signoff`; CI runs this | as unit and signoff |
| `make sweep` | the source sweep of M1, the two-tone bench at codes 0 to 7 and IREF of 96, 100 and 104 uA at -30 and -40 dBm per tone, and the noise bench at every code, at the four corners | the trim block of the datasheet, the sweet-spot block of the design notes, doc/trim_sweep.png, doc/sweet_spot.png, build/sweep/points.md |
| `make curves` | the ac and noise benches at the four corners | the frequency response block of the datasheet, doc/frequency_response.png |
| `make slope` | the two-tone bench at tt from -30 to -70 dBm per tone, each level at several window starts | the IM3 slope block of the datasheet |
| `make mos` | the source sweep of M1 and the ac bench at tt | the SiGe-to-MOS block of the design notes, doc/mos_points.png |
| `make cascode` | M1 and M2 alone at tt over VG, with OUTS held, on a load, and on a load with no drain junction on M2 | the cascode block of the design notes |
| `make compression` | the model fitted at the four corners, then one 915 MHz tone on it from -45 dBm until past P1dB | the compression block of the datasheet, doc/compression.png |
| `make spectrum` | the model's two tones over a 2 us window beside the transistors' 200 ns window at tt (`SPECTRUM_CORNERS=` names more) | the spectrum block of the datasheet |
| `make clean` | | removes build |

- The record targets (sweep to spectrum) call `signoff sim signoff/plait.toml` for their runs and then one report module of plait/, which reads the runs and rewrites its blocks between their `<!-- NAME:begin -->` and `<!-- NAME:end -->` lines. A run that gave no data fails the target, and a corner that fails is still written as failed before the target fails.
- `CORNERS=`, `CODES=` and `IREFS=` narrow a record, `JOBS=` sets its parallel runs, `DATASHEET=`, `NOTES=` and `PICTURES=` send its blocks and plots to copies, and `SIM_OPTIONS=--schematic` runs every block from its schematic where a drawn block is not ready. Each block names the target, the commit and whether cg_stage ran extracted.

CI runs `.ci/run`, which installs what it needs and calls `make test`. On a clean clone of 480e8ca with an empty HOME and the locked files beside it, it took 49 min 40 s wall on 8 cores, 2026-12-25, and every configuration ended SIGNOFF PASS with the lock check passed. The rows of signoff/plait.toml took 30 min of it and its faults 16 min, since the model's fault reruns the model bench at every corner. The same run on 46a1c10, with the same circuit, took 30 min 22 s. `make sweep` joins two runs that took 22 min with `JOBS=3` and 106 min with `JOBS=5` on fc38050, beside each other.

## Tools

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice, xschem, Magic (layout, DRC and extraction, run by signoff and by `make layout`), Netgen (LVS, run by signoff), and the sky130A kit under PDK_ROOT.
- KLayout's Python module in $PYTHON_EXE, for the layout picture doc/layout_cg_stage.png (layout/plot_cg_stage.py).
- OpenVAF, which compiles the Verilog-A model (model/) for ngspice.
- Python 3 with NumPy and pytest, and Matplotlib for the plots (requirements.txt).

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells: cg_stage, bias_gen, follower, mixer_port (bench load), input_coil (bench model) |
| spice | plait_lna, the hand-written top level with the estimated wire loads |
| layout | cg_stage.tcl, the Magic script of the drawn core, the script of its picture, net_resistance.py (wire resistance from the rc extraction, `make wires`) and extract_c.toml (the capacitance-only extraction that the merged netlist comes from) |
| model | the Verilog-A model: plait_cg (input stage and cascode), plait_follower (M5 and its sink), and the macro that joins them |
| benches | ngspice decks: function, ac, ac_low (gain step), noise, twotone, stability, idle, mode (EN and GAIN under a tone), sleep, supply (RFOUT against VDD), the model bench's decks (sweep_stage, sweep_m5, model_ac, port_ac, compression and the model_ decks), and for design runs operating, sweep_m1 (source sweep of M1), trim_pins and twotone_cascode (M1 and M2 alone) |
| plait | the measurements of the benches (measure.py, modes.py for the mode and sleep benches), the finger merge of the extracted core (fingers.py), the hooks of sweep_m1 and twotone_cascode (sweetspot.py), the model bench (model.py) and its long runs (longruns.py), the Volterra calculator (volterra.py), the reader of run folders (runs.py) and the writer of document blocks (datasheet.py), and one report module for each record target (trim.py, curves.py, slope.py, mos_points.py, cascode.py, with source_sweep.py for the fits of M1's source sweep) |
| signoff | the configurations (plait, cg_stage, crossings on the capacitance extraction and crossings_rc on the core's rc extraction, which share crossings.corners.toml), the locked limits and the pending list |
| tests | unit tests of the measurements and the calculator, their input cases (tests/cases), and the planted faults (tests/faults) |
| doc | datasheet, design notes, design review, the plots of the record targets, layout picture |
