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
| RFOUT | output | follower output, DC 0.47 to 0.51 V at the four corners and 0.39 to 0.60 V at the crossings of the supply, temperature and process ranges when on, into the mixer's RF port |
| IREF | input | bench current, not less than 100 uA into the pin |
| TRIM2, TRIM1, TRIM0 | input | static trim of the M1 current, 0.97 mA at code 0 plus 0.087 mA a code at tt, code 4 (100) is the mid code |
| EN | input | high runs the macro, low powers it down with no bias current and RFOUT lifted toward VDD by M5 |
| GAIN | input | high gives full gain, low 5 to 7 dB less with the input match kept |

## Results

Figures at code 4 and 100 uA from the whole CI run (`.ci/run` on a clean clone of 1bb94f4 with an empty HOME), in which signoff/cg_stage.toml ended SIGNOFF PASS and signoff/plait.toml, signoff/crossings.toml and signoff/crossings_rc.toml SIGNOFF OPEN on their pending rows (bias_gen's gate voltages and the rc NF at the slow hot crossing). cg_stage (M1 to M4, RL, the gain-step load and switch, and the bias filter of VG) is drawn. The macro's rows run on its capacitance extraction with parallel fingers merged, and signoff/cg_stage.toml judges it on its rc extraction. bias_gen, the follower and the bench loads are simulated from their schematic netlists with estimated wire loads between the blocks. The command's table words every row of signoff/plait.toml "met on the schematic" even so, while its notes name bias_gen, the follower and the bench loads as the blocks with no layout extracted.

### Full gain (EN and GAIN high)

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst-corner margin |
|---|---|---|---|---|---|---|
| Gain, available port voltage to RFOUT, 915 MHz (dB) | at least 10 | 14.87 | 15.48 | 14.46 | 14.22 | 4.22 (ff_hot) |
| S11, worst over 863 to 928 MHz (dB) | at most -9 | -18.8 | -14.0 | -22.5 | -28.6 | 5.0 (ss_cold) |
| S11 on the core's rc extraction (dB), cg_stage.toml | at most -9 | -20.1 | -15.1 | -24.6 | -33.3 | 6.1 (ss_cold) |
| NF at 915 MHz (dB) | at most 5.5 | 4.23 | 3.24 | 5.17 | 5.06 | 0.33 (ss_hot) |
| NF on the core's rc extraction (dB), cg_stage.toml | at most 5.5 | 4.49 | 3.51 | 5.46 | 5.30 | 0.04 (ss_hot) |
| IIP3, 910 and 915 MHz at -30 dBm (dBm) | at least -8 (tt), -11 | -1.08 | -1.86 | -2.69 | -3.16 | 6.92 (tt), 7.84 (ff_hot) |
| IIP3 stretch, tt (dBm) | at least -3 | -1.08 | | | | 1.92 |
| Supply current with IREF (mA) | at most 8 | 6.78 | | | | 1.22 |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 1.76 | 1.76 | 1.83 | 1.76 | 0.76 (ss_cold) |
| Gain from power-up, transient (dB) | at least 10 | 14.89 | 15.57 | 14.54 | 14.21 | 4.21 (ff_hot) |
| Mismatch yield, 30 samples | at least 0.9 | | 1.0 | | | 0.1 (30 of 30) |
| Spread of I1 over the 30 samples, stretch | at most 0.05 | | 0.045 | | | 0.005 |
| Least VDS of M2 under two tones (V), project row | at least 0.25 | 0.64 | 0.37 | 0.32 | 0.91 | 0.07 (ss_hot) |
| RFOUT shift for 100 mV more supply (mV), project row | at most 20 | 11.9 | 16.1 | 15.3 | 11.7 | 3.9 (ss_cold) |
| Model IIP3 against the transistors' (dB) | at most 1.5 | 0.05 | 0.47 | 0.41 | 0.22 | 1.03 (ss_cold) |
| P1dB from the model, stretch (dBm) | at least -18 | -12.0 | -13.7 | -14.2 | -12.2 | 3.8 (ss_hot) |

### Modes, project rows

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst-corner margin |
|---|---|---|---|---|---|---|
| Gain step, GAIN high against low, 915 MHz (dB) | 5 to 7 | 6.33 | 5.70 | 5.69 | 6.74 | 0.26 (ff_hot) |
| S11 at GAIN low (dB) | at most -9 | -17.9 | -13.6 | -21.7 | -24.6 | 4.6 (ss_cold) |
| IIP3 at GAIN low (dBm) | at least 3 (tt), 0 | 5.88 | 3.83 | 5.44 | 5.84 | 2.88 (tt), 3.83 (ss_cold) |
| NF at GAIN low (dB), stretch | at most 7 | 5.58 | 4.27 | 6.46 | 6.68 | 0.32 (ff_hot) |
| Supply current with EN low, VDD and IREF (uA) | at most 1 (tt), 5 | 0.0001 | 0.00004 | 0.0018 | 0.0050 | 4.99 (ff_hot) |
| Turn-on, EN rising, to gain within 0.5 dB (ns) | at most 1000 (tt), 2000 | 374 | 452 | 452 | 334 | 626 (tt) |
| Turn-off, EN falling, to supply under 10 uA (ns) | at most 1000 | 42 | 31 | 53 | 56 | 944 (ff_hot) |
| Settling after GAIN falls, gain within 0.5 dB (ns) | at most 1000 | 39 | 98 | 98 | 20 | 902 (ss_cold) |
| Settling after GAIN rises, gain within 0.5 dB (ns) | at most 1000 | 98 | 98 | 177 | 138 | 823 (ss_hot) |
| Gate to source or drain, cg_stage and follower, over the mode changes (V) | at most 1.98 | 1.80 | 1.77 | 1.66 | 1.98 | 0.00 (ff_hot) |
| Gate to source or drain, bias_gen, over the mode changes (V) | at most 1.98 | 1.81 | 1.63 | 1.63 | 2.00 | misses by 0.02 (ff_hot), open |

- The stage alone (IIP3 at OUTS) gives 1.89, 0.16, 0.07 and 1.95 dBm at tt, ss_cold, ss_hot and ff_hot in the same run. The follower takes 2.0 to 5.1 dB off it, most at ff_hot, where M6 keeps the least VDS (design notes, bias_gen).
- At GAIN low the follower's share of the IM3, referred to RFIN, falls by the step, so the macro's IIP3 rises by 5.7 to 9.0 dB.
- The settling figures are read in 20 ns windows, so they come in steps of the window.
- The gate voltages are read to 10 mV over power-down, wake-up and both GAIN changes, so a device with its gate at one rail and a terminal at the other reads the supply, 1.98 V at ff_hot. bias_gen's pfet mirror gates rise up to 19 mV above VDD at wake-up at ff_hot, which stays open (signoff/pending).
- Code 4 sits above the third-order null of the input stage, not on it, for the noise figure at the hot corners. The null lies below code 0 at every corner (design notes and signoff/pending).
- signoff/crossings.toml holds the crossings of the specification's ranges (slow and fast devices against low and high R and C, low supply) with the rows of S11, gain, NF and the transient gain on the capacitance extraction, worst NF 5.38 dB at ss, 1.62 V, 85 C, low R and C, and the gate voltage rows of the mode bench. signoff/crossings_rc.toml holds S11, gain and NF there on the core's rc extraction, where that NF reads 5.65 dB and misses (pending).
- signoff/cg_stage.toml judges the drawn core alone on its rc extraction: zero DRC errors, an LVS match, the layout fault caught, and the S11 and NF rows at every corner.

## Open items

signoff/pending holds what is not met, and CI prints it before every run. As it stands:

| Key | Why it is open |
|---|---|
| sweet_spot_at_mid_code | code 4 sits above the stage's third-order null for the noise figure at ss_hot, and the null lies below code 0 at every corner (three recorded attempts) |
| crossings_rc:spec:nf | NF on the core's rc extraction reads 5.65 dB at ss, 1.62 V, 85 C, low R and C, against 5.5 dB. No attempt yet |
| gain_switch_off_cost | the gain-step switch costs 0.40 to 0.50 dB of full gain against a budget of 0.4 dB |
| core_rc_nf_gap | target: NF on rc is 0.34 dB above c at ss_hot, against 0.15 dB |
| python_third_less | target: the Python that stood before the modes is 22 % smaller, against a third |
| gate_voltage_bias (plait, crossings) | bias_gen's pfet mirrors read up to 2.00 V from gate to drain at wake-up at ff_hot, and 1.99 V at ff, 1.98 V, -40 C, high R and C. No attempt yet |
| wakeup_code_7 | design run: at code 7 at ff, 1.98 V, -40 C, high R and C M5 reads 1.99 V from gate to drain at wake-up. No attempt yet |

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
- On 1b08f79 `make sweep` took 28 min 54 s with `JOBS=8` (its report step was rerun after 89dd0cd, which leaves the low-gain runs that rows add out of the records), `make curves mos` took under 3 min and `make slope compression spectrum` 7 min 54 s, both with `JOBS=8` on the same circuit.
- `CORNERS=`, `CODES=` and `IREFS=` narrow a record, `JOBS=` sets its parallel runs, `DATASHEET=`, `NOTES=` and `PICTURES=` send its blocks and plots to copies, and `SIM_OPTIONS=--schematic` runs every block from its schematic where a drawn block is not ready. Each block names the target, the commit and whether cg_stage ran extracted.

CI runs `.ci/run`, which installs what it needs and calls `make test`. On a clean clone of 1bb94f4 with an empty HOME and the locked files beside it, it took 12 min 55 s wall on 8 cores, with 310 unit tests passed. signoff/cg_stage.toml ended SIGNOFF PASS, and signoff/plait.toml, signoff/crossings.toml and signoff/crossings_rc.toml SIGNOFF OPEN on their pending rows, with the lock check and the five faults of signoff/plait.toml passed. The run on a90ff58, which changed documents only, took 12 min 9 s with the same figures and verdicts. The mode bench runs at the crossings too, which adds about a minute against the runs on a3759f1 (11 min 41 s).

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
| benches | ngspice decks: function, ac, ac_low (gain step), noise, twotone, stability, idle, mode (EN and GAIN under a tone, with the devices' gate voltages), sleep, supply (RFOUT against VDD), the model bench's decks (sweep_stage, sweep_m5, model_ac, port_ac, compression and the model_ decks), and for design runs operating, sweep_m1 (source sweep of M1), trim_pins and twotone_cascode (M1 and M2 alone) |
| plait | the measurements of the benches (measure.py, modes.py for the mode and sleep benches), the finger merge of the extracted core (fingers.py), the hooks of sweep_m1 and twotone_cascode (sweetspot.py), the model bench (model.py) and its long runs (longruns.py), the Volterra calculator (volterra.py), the reader of run folders (runs.py) and the writer of document blocks (datasheet.py), and one report module for each record target (trim.py, curves.py, slope.py, mos_points.py, cascode.py, with source_sweep.py for the fits of M1's source sweep) |
| signoff | the configurations (plait, cg_stage, crossings on the capacitance extraction and crossings_rc on the core's rc extraction, which share crossings.corners.toml), the locked limits and the pending list |
| tests | unit tests of the measurements and the calculator, their input cases (tests/cases), and the planted faults (tests/faults) |
| doc | datasheet, design notes, design review, the plots of the record targets, layout picture |
