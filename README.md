# PLAIT

PLAIT is a common-gate low-noise amplifier hard macro on SKY130 for an 863 to 928 MHz receiver. The port drives the source of an nfet_01v8 input device through an off-chip coil, a cascode and a res_high_po load set the gain, and a MIM-coupled source follower drives the RF port of a passive mixer. A replica bias generator copies a bench current of 100 uA, with a 3-bit static trim, into the current density of the input device. The technique comes from the common-base SiGe HBT biased at its linearity sweet spot, where the third-order nonlinear current cancels, carried over to MOS devices.

```
 port 50R ──┬── RFIN ──[M1 CG]──[M2 cascode]──┬── OUTS ──||── [M5 follower] ── RFOUT ──[M7 ~100R]──┬── 1 pF MIM
            │              │ VG       │ VCAS  RL                  Cc       │ VFG      │ VBF (M6 sink)      VSS
        input_coil     ┌───┴──────────┴──────────────────────────────────┴──────────┴──┐
        60 nH, Q = 15  │                      bias_gen                                  │◄── IREF, TRIM2..0
          to VSS       └────────────────────────────────────────────────────────────────┘
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RFIN | input | source of M1, returned to VSS by the input coil |
| RFOUT | output | follower output, about 0.45 V DC, into the mixer's RF port |
| IREF | input | bench current, 100 uA into the pin |
| TRIM2, TRIM1, TRIM0 | input | static trim of the M1 current, 0.97 mA at code 0 plus 0.087 mA a code at tt, code 4 (100) is the mid code |

## Results

Figures at code 4 and 100 uA from `signoff run signoff/plait.toml` (whole, 2026-12-24, 43 s wall on 8 cores), on the schematic netlists with estimated wire loads. No layout is drawn yet.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain, available port voltage to RFOUT, 915 MHz (dB) | at least 10 | 16.04 | 16.83 | 15.77 | 15.31 |
| S11, worst over 863 to 928 MHz (dB) | at most -9 | -22.6 | -15.8 | -29.7 | -41.9 |
| NF at 915 MHz (dB) | at most 5.5 | 4.30 | 3.30 | 5.27 | 5.08 |
| IIP3, 910 and 915 MHz at -30 dBm (dBm) | at least -8 (tt), -11 | -3.00 | -3.43 | -6.01 | -5.38 |
| Supply current with IREF (mA) | at most 8 | 4.01 | | | |
| Stability factor mu, 0.1 to 10 GHz | at least 1 | 2.49 | 2.50 | 2.63 | 2.49 |
| Gain from power-up, transient (dB) | at least 10 | 16.02 | 16.74 | 15.61 | 15.26 |

The mismatch row (30 samples at ss_cold) passed every sample in the same run. The model rows are not built yet and stand in signoff/pending with every other part not yet built. Code 4 sits above the third-order null of the input stage, not on it, for the noise figure at the hot corners (see doc/design_notes.md).

## Use

```
make          # netlists of the xschem leaves into build/netlist
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make sim` runs the function bench at tt, and `make sweep` records the trim sweep of the two-tone and noise benches at the four corners into doc/sweet_spot.png and a table in doc/design_notes.md. CI runs `.ci/run`, which installs what it needs and calls `make test`. On a clean clone with an empty HOME it took 41 s wall on 8 cores (2026-12-24).

## Tools

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice, xschem, and the sky130A kit under PDK_ROOT.
- Python 3 with NumPy and pytest, and Matplotlib for the sweep plot (requirements.txt).

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells: cg_stage, bias_gen, follower, mixer_port (bench load), input_coil (bench model) |
| spice | plait_lna, the hand-written top level with the estimated wire loads |
| benches | ngspice decks: function, ac, noise, twotone, stability, idle |
| plait | the measurements that turn the decks' data into figures, the noise contributor table and the trim sweep |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, design notes, trim sweep plot |
