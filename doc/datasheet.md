# PLAIT datasheet

PLAIT is a common-gate low-noise amplifier hard macro on SKY130 for an 863 to 928 MHz receiver. The 50 ohm port drives the source of an nfet_01v8 input device (M1) through an off-chip coil. A cascode (M2) and a res_high_po load set the gain, and a MIM-coupled source follower (M5, with the sink M6) drives the RF port of a passive mixer. A replica bias generator copies the bench current on IREF, with a 3-bit static trim, into the current density of M1. The technique comes from the common-base SiGe HBT biased at its linearity sweet spot, where the third-order nonlinear current cancels, carried over to MOS devices.

The core (M1 to M4, the load and the bias filter of M1's gate) is drawn, and every figure below comes from its extraction (capacitance only). bias_gen and the follower are simulated from their schematics with the estimated wire loads between blocks.

The DC levels of RFIN and IREF at tt and the trim pin thresholds come from `signoff sim signoff/plait.toml trim_pins --corner tt --samples 0` on ea134b4, which prints the operating point at code 4 (RFOUT at 0.580 V) and then sweeps one trim pin at a time. The RFOUT range over the corners comes from the whole run of the results below.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every block |
| VSS | supply | 0 V | ground and substrate |
| RFIN | input | DC near VSS (1.28 mV at tt) | source of M1, returned to VSS by the input coil, which carries M1's DC current |
| RFOUT | output | DC 0.54 to 0.58 V over the corners | follower output, DC coupled into the mixer's RF port |
| IREF | input | 0.87 V at tt with 100 uA | bench current, 100 uA into the pin |
| TRIM2, TRIM1, TRIM0 | input | static CMOS, VSS or VDD (low below 0.43 V, high above 0.89 V at tt) | trim code of M1's current, TRIM2 the most significant bit |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Bench current into IREF | 100 uA |
| Trim code | 4 (TRIM2 high, TRIM1 and TRIM0 low) |
| Source | 50 ohm port at RFIN |
| Input coil, RFIN to VSS | 60 nH with 5174 ohm in parallel (a Q of 15 at 915 MHz) and 1 ohm of winding in series |
| Load at RFOUT | the mixer's RF port, an nfet_01v8 switch of about 100 ohm into 1 pF, with no DC path |

- The coil resonates the capacitance at RFIN in the band and carries M1's DC current of about 1.3 mA to VSS. Its series resistance sets the DC level of RFIN.
- The follower's bias was simulated only with the mixer port as its load, which draws no DC current from RFOUT.
- The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

## Results

Figures at code 4 and 100 uA from the whole `signoff run signoff/plait.toml` in CI on 480e8ca (SIGNOFF PASS), with cg_stage extracted. Gain runs from the available port voltage to RFOUT. The two tones are 910 and 915 MHz at -30 dBm each.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at 915 MHz (dB) | at least 10 | 15.72 | 16.38 | 15.43 | 14.99 |
| S11, worst over 863 to 928 MHz (dB) | at most -9 | -18.8 | -14.2 | -23.1 | -28.6 |
| NF at 915 MHz (dB) | at most 5.5 | 4.12 | 3.15 | 5.05 | 4.94 |
| IIP3, macro at RFOUT (dBm) | at least -8 (tt), -11 | 0.04 | -2.69 | -3.12 | -0.27 |
| IIP3, stage at OUTS (dBm) | | 1.81 | -0.11 | -0.39 | 2.09 |
| Supply current, VDD and IREF (mA) | at most 8 | 6.63 | | | |
| Stability factor mu, least over 0.1 to 10 GHz | at least 1 | 1.82 | 1.79 | 1.86 | 1.81 |
| Mismatch yield, 30 samples | at least 0.9 | | 1.0 | | |
| Model IIP3, macro (dBm) | | 0.01 | -2.51 | -2.74 | -0.25 |
| Model IIP3 error against the transistors (dB) | at most 1.5 | 0.04 | 0.17 | 0.38 | 0.02 |
| P1dB from the model, input-referred (dBm) | at least -18, stretch | -11.6 | -13.7 | -14.3 | -11.8 |

- The supply current is specified at tt only, and the mismatch yield at ss_cold only.
- The stretch row of IIP3 at tt (at least -3 dBm) is met with 0.04 dBm.
- NF at ss_hot is the closest figure to its limit, 0.45 dB inside.
- The model's rows come from the model bench in the same run, on the same extracted core, and `signoff sim signoff/plait.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on 791548d gave the same. The model's macro IIP3 lies within 0.38 dB of the transistors' at every corner. Its stage alone reads 0.08 to 1.15 dB under the transistors' stage, so a user who takes OUTS from the model sees it pessimistic there. Gain and NF agree within 0.1 dB. The design notes (section Verilog-A model) record five attempts and the runs that found the charge at OUTS that the first four left out.

The drawn core, cg_stage (M1 to M4, RL and the bias filter of VG), from layout/cg_stage.tcl:

![Layout of cg_stage](layout_cg_stage.png)

## Frequency response

<!-- curves:begin -->
From `make curves` on a6ee590, cg_stage extracted, code 4, IREF 100 uA.
S11 and gain in dB from the ac bench, NF in dB from the noise bench, at 863, 915 and 928 MHz.

| Corner | S11 863 | S11 915 | S11 928 | Gain 863 | Gain 915 | Gain 928 | NF 863 | NF 915 | NF 928 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -18.9 | -18.9 | -18.8 | 16.04 | 15.72 | 15.64 | 4.09 | 4.12 | 4.13 |
| ss_cold | -14.2 | -14.2 | -14.2 | 16.72 | 16.38 | 16.30 | 3.12 | 3.15 | 3.16 |
| ss_hot | -23.1 | -23.1 | -23.1 | 15.79 | 15.43 | 15.34 | 5.00 | 5.05 | 5.06 |
| ff_hot | -29.6 | -28.8 | -28.6 | 15.25 | 14.99 | 14.92 | 4.91 | 4.94 | 4.94 |

![S11, gain and NF over the band at the four corners](frequency_response.png)
<!-- curves:end -->

## Trim

The trim pins are static CMOS inputs with no logic behind them. Each pin is the gate of an nfet_01v8 switch in one mirror leg of bias_gen (1, 2 and 4 units for TRIM0, TRIM1 and TRIM2) and draws no DC current. The code is 4 TRIM2 + 2 TRIM1 + TRIM0, and M1's current is linear in the code. Tie each pin to VSS or VDD, or drive it from a static register on the same supply.

The trim_pins bench sweeps TRIM2 (code 0 to 4) and then TRIM0 (code 0 to 1) from 0 V to VDD with the other two pins low, and reads the step of M1's current from the DC level of RFIN. At tt it gives:

| Pin | 1 % of the step (V) | 50 % (V) | 99 % (V) |
|---|---|---|---|
| TRIM2 | 0.431 | 0.649 | 0.886 |
| TRIM0 | 0.431 | 0.649 | 0.885 |

- A pin reads as low below 0.43 V and as high above 0.89 V at tt.
- TRIM1 was not swept. Its switch has the same length and finger width as the other two.
- The thresholds were not run at the other corners.

Code 4 is the noise setting, and every figure of the results above is at code 4. It runs M1 well above its third-order null, so NF at ss_hot stays near 5.0 dB.

M1's current against the code, from `make sweep` on fc38050 with cg_stage extracted (read from the DC level of RFIN):

| Code | tt (mA) | ss_cold (mA) | ss_hot (mA) | ff_hot (mA) |
|---|---|---|---|---|
| 0 | 0.970 | 0.938 | 0.945 | 1.045 |
| 1 | 1.059 | 1.024 | 1.033 | 1.141 |
| 2 | 1.148 | 1.110 | 1.121 | 1.234 |
| 3 | 1.236 | 1.195 | 1.208 | 1.327 |
| 4 | 1.323 | 1.281 | 1.295 | 1.417 |
| 5 | 1.409 | 1.364 | 1.381 | 1.508 |
| 6 | 1.494 | 1.448 | 1.467 | 1.597 |
| 7 | 1.579 | 1.531 | 1.551 | 1.685 |

For linearity, step the code down. The null of the stage lies below code 0 at every corner, so the stage's IIP3 rises with every step down (from 1.81 to 4.29 dBm at tt between codes 4 and 0, `make sweep` on fc38050), and the macro's IIP3 rises at tt, ss_hot and ff_hot and stays within 0.1 dB at ss_cold. Each step down costs 0.1 to 0.25 dB of NF.

- VCAS follows the code, so M1's VDS stays within 14.3 mV of its value at code 4 over codes 0 to 7 and IREF of 96 to 104 uA (`make sweetspot` on fc38050). M2 takes the rest of the change.
- Codes 0 and 1 at ss_hot and code 0 at ff_hot give NF of 5.60 to 5.85 dB, over the 5.5 dB that holds at code 4.
- Codes 6 and 7 at ss_hot and code 7 at ss_cold leave M2 less than 0.25 V of VDS at the two-tone trough. At code 7 and ss_hot M2 still keeps 57 mV above its VDSAT (0.149 V at the trough against 0.092 V from the operating bench, both in the trim extremes on f9b68b4 in the design notes).

## IM3 slope at tt

We read IIP3 at -30, -40 and -50 dBm per tone to set the specification's -30 dBm figure against the small-signal one. Two more levels, -60 and -70 dBm, show the bench's own floor, since the device's IM3 lies far under what the bench reads there.

<!-- slope:begin -->
From `make slope` on 5d67667, tt, code 4, cg_stage extracted, 910 and 915 MHz.
Each level ran with the window starting at 300, 700, 1100 ns. We use the later of the first two starts whose stage and macro IIP3 agree within 0.2 dB.

| Level per tone (dBm) | Window | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Stage IM3 (dBc) | Macro IM3 (dBc) | Used |
|---|---|---|---|---|---|---|
| -30.0 | 300 to 500 ns | 1.81 | 0.04 | -63.6 | -60.1 |  |
| -30.0 | 700 to 900 ns | 1.80 | 0.01 | -63.6 | -60.0 | yes |
| -30.0 | 1100 to 1300 ns | 1.80 | 0.01 | -63.6 | -60.0 |  |
| -40.0 | 300 to 500 ns | 1.61 | -0.14 | -83.2 | -79.7 |  |
| -40.0 | 700 to 900 ns | 1.62 | -0.18 | -83.2 | -79.6 | yes |
| -40.0 | 1100 to 1300 ns | 1.62 | -0.18 | -83.2 | -79.6 |  |
| -50.0 | 300 to 500 ns | -0.18 | -4.14 | -99.6 | -91.7 |  |
| -50.0 | 700 to 900 ns | -0.18 | -3.96 | -99.6 | -92.1 | yes |
| -50.0 | 1100 to 1300 ns | -0.18 | -3.95 | -99.6 | -92.1 |  |

| Between (dBm per tone) | Stage slope (dB/dB) | Macro slope (dB/dB) | Lower level reads |
|---|---|---|---|
| -40.0 to -30.0 | 2.96 | 2.96 | third order |
| -50.0 to -40.0 | 2.64 | 2.24 | the floor |

The floor levels ran once each, at the window below.

| Level per tone (dBm) | Window | Stage IM3 (dBc) | Macro IM3 (dBc) | Third order from -40.0 dBm, stage and macro (dBc) | Stage IIP3 read (dBm) | Macro IIP3 read (dBm) |
|---|---|---|---|---|---|---|
| -60.0 | 700 to 900 ns | -114.1 | -102.7 | -123.2 and -119.6 | -2.96 | -8.66 |
| -70.0 | 700 to 900 ns | -126.7 | -112.9 | -143.2 and -139.6 | -6.63 | -13.56 |

- Every level is settled from the start given here, since its stage and macro IIP3 move by less than 0.2 dB to the next start (-30 dBm from 300 ns, -40 dBm from 300 ns, -50 dBm from 300 ns).
- The bench's floor is what it reads at -60 and -70 dBm per tone, where the third-order IM3 lies at least 6 dB lower. It falls with a slope of 2.27 at OUTS and 2.02 at RFOUT, where a third-order product falls with 3, so it is the simulator's and not the device's.
- -50 dBm reads the floor. Its IM3 slope to the level above is 2.64 at OUTS and 2.24 at RFOUT, and the floor's line gives -101.4 and -92.5 dBc there against readings of -99.6 and -92.1 dBc. Its IIP3 readings (-0.18 and -3.96 dBm) are not the device's.
- -40 dBm keeps a slope of 3 within 0.1 to -30 dBm, so its IIP3 is the small-signal figure, 1.62 dBm at OUTS and -0.18 dBm at RFOUT. The -30 dBm figure (1.80 and 0.01 dBm) lies 0.18 dB above it at OUTS and 0.19 dB above it at RFOUT.
- The same measurement on the source voltage reads at most -177 dBc, so the resampling and the window add nothing at these levels.
<!-- slope:end -->

## Sweet spot against the Volterra calculator

The calculator (plait/volterra.py) takes g1 to g3 of M1 against its current from the source sweep of M1 at each corner, with the coil, the port and the node at w, 2w and w1 - w2, and returns the current of the highest interior peak of IIP3. The bias sweep steps the trim code at three values of IREF and reads the stage's IIP3 at OUTS at -30 and -40 dBm per tone. The figure shows both per corner, with the calculator's null and the swept peak dotted.

![Stage IIP3 against I1 at the four corners, swept and from the calculator](sweet_spot.png)

<!-- sweetspot:begin -->
From `make sweetspot` on fc38050, run folder build/sweetspot, cg_stage extracted.

| Corner | Predicted null (mA) | Code nearest | Swept peak -40 dBm (mA) | Code nearest | Difference | Swept peak -30 dBm (mA) | IM3 slope at the peak |
|---|---|---|---|---|---|---|---|
| tt | 1.772 | 7 | at or below 0.919 | 0 | at least +92.9 % | at or below 0.934 | 2.81 |
| ss_cold | 1.244 | 4 | at or below 0.885 | 0 | at least +40.6 % | at or below 0.903 | 3.03 |
| ss_hot | 1.678 | 7 | at or below 0.895 | 0 | at least +87.5 % | at or below 0.909 | 3.01 |
| ff_hot | 1.959 | 7 | at or below 0.996 | 0 | at least +96.6 % | at or below 1.007 | 2.93 |

- tt: the -40 dBm peak lies at or below the sweep's end, 0.919 mA.
- ss_cold: the -40 dBm peak lies at or below the sweep's end, 0.885 mA.
- ss_hot: the -40 dBm peak lies at or below the sweep's end, 0.895 mA.
- ff_hot: the -40 dBm peak lies at or below the sweep's end, 0.996 mA.
<!-- sweetspot:end -->

### The term the calculator leaves out

The calculator holds M1 alone, a polynomial in its source voltage with the port, the coil and the node capacitance. Where its null and the swept peak differ by more than 10 % (table above), the term it leaves out is the cascode. We showed it with the twotone_cascode bench, M1 and M2 from kit devices at tt with ideal gate biases, swept over VG (`make cascode`, block below). At each point it gives the one-node calculator, a cascode calculator and the transient. The cascode calculator adds M1's dependence on D1 and M2 as polynomial surfaces in D1 and OUTS (DC sweeps of 40 mV a side), and solves the pair's node impedance matrices at w, 2w and w1 - w2 from the same deck (plait/volterra.py, network_iip3_dbm).

- M1's own drain current in the transient peaks at 1.127 mA, 1.4 % from the one-node calculator's 1.111 mA. The calculator places M1's null.
- With OUTS held by a source, the pair has no interior peak from 0.31 to 2.9 mA. The cascode calculator follows the transient at OUTS within 0.45 dB at every point, where the one-node calculator reads up to 1.83 dB high (1.238 mA).
- With OUTS on 549 ohm from 1.8 V, as RL, the current into OUTS peaks at 0.808 mA. Adding the cascode moves the predicted peak from 1.111 to 1.016 mA and no further, and the cascode calculator still reads 3.3 dB high at 1.240 mA.
- So what is left needs OUTS to swing, and neither calculator holds it. With M2's drain junction removed (m2_drain = 0) the gap at 1.240 mA falls from 3.3 to 2.4 dB and the OUTS peak moves only to 0.835 mA, so that junction is a part of it and not the whole. The rest lies in charge that the DC surfaces and the linear impedance matrices leave out, most likely M2's gate-drain charge with VCAS at 1.05 V and OUTS at 1.12 V, which no run here isolates.

<!-- cascode:begin -->
From `make cascode` on cb2c43c, the twotone_cascode bench at tt and -40 dBm per tone.

Run folder build/cascode_held, peaks:

- tt: calculator_iip3_dbm peak at or above 2.901 mA, 9.73 dBm; cascode_calculator_iip3_dbm peak at or above 2.901 mA, 9.34 dBm; m1_iip3_dbm peak at or above 2.901 mA, 9.62 dBm; m2_iip3_dbm peak at or above 2.901 mA, 9.39 dBm

tt:

| I1 (mA) | One-node calculator (dBm) | Cascode calculator (dBm) | Transient, M1's drain current (dBm) | Transient, OUTS current (dBm) |
|---|---|---|---|---|
| 0.311 | -6.96 | -8.13 | -7.46 | -8.21 |
| 0.374 | -5.74 | -6.54 | -6.12 | -6.68 |
| 0.449 | -4.37 | -4.88 | -4.69 | -5.09 |
| 0.537 | -2.83 | -3.14 | -3.12 | -3.42 |
| 0.639 | -1.09 | -1.29 | -1.38 | -1.62 |
| 0.759 | 0.90 | 0.72 | 0.57 | 0.32 |
| 0.897 | 3.19 | 2.88 | 2.77 | 2.42 |
| 1.056 | 5.81 | 5.02 | 5.21 | 4.59 |
| 1.238 | 8.26 | 6.65 | 7.46 | 6.43 |
| 1.444 | 9.11 | 7.39 | 8.49 | 7.41 |
| 1.677 | 8.88 | 7.66 | 8.53 | 7.76 |
| 1.938 | 8.76 | 7.91 | 8.52 | 8.01 |
| 2.229 | 8.90 | 8.29 | 8.72 | 8.35 |
| 2.550 | 9.24 | 8.77 | 9.10 | 8.82 |
| 2.901 | 9.73 | 9.34 | 9.62 | 9.39 |

Run folder build/cascode_load, peaks:

- tt load 549.0, vouts 1.8: calculator_iip3_dbm peak at 1.111 mA, 7.86 dBm; cascode_calculator_iip3_dbm peak at 1.016 mA, 5.97 dBm; m1_iip3_dbm peak at 1.127 mA, 7.18 dBm; m2_iip3_dbm peak at 0.808 mA, 5.83 dBm

tt load 549.0, vouts 1.8:

| I1 (mA) | One-node calculator (dBm) | Cascode calculator (dBm) | Transient, M1's drain current (dBm) | Transient, OUTS current (dBm) |
|---|---|---|---|---|
| 0.319 | -6.53 | -7.75 | -7.10 | -7.57 |
| 0.384 | -5.23 | -6.06 | -5.68 | -5.83 |
| 0.460 | -3.75 | -4.25 | -4.14 | -3.88 |
| 0.548 | -2.06 | -2.25 | -2.41 | -1.59 |
| 0.651 | -0.06 | 0.05 | -0.42 | 1.48 |
| 0.770 | 2.37 | 2.81 | 1.95 | 5.83 |
| 0.907 | 5.40 | 5.72 | 4.81 | 4.25 |
| 1.063 | 7.86 | 5.97 | 7.18 | 2.43 |
| 1.240 | 6.95 | 4.74 | 6.71 | 1.47 |
| 1.439 | 5.82 | 3.88 | 5.73 | 0.92 |
| 1.660 | 5.21 | 3.39 | 5.11 | 0.44 |
| 1.904 | 7.32 | 2.59 | 4.44 | -0.51 |
| 2.170 | 2.20 | -0.15 | 2.42 | -3.78 |
| 2.455 | -9.94 | -8.76 | -5.27 | -13.24 |
| 2.729 | -11.42 | -10.92 | -3.73 | -16.31 |

Run folder build/cascode_no_junction, peaks:

- tt load 549.0, m2_drain 0.0, vouts 1.8: calculator_iip3_dbm peak at 1.111 mA, 7.85 dBm; cascode_calculator_iip3_dbm peak at 0.981 mA, 6.39 dBm; m1_iip3_dbm peak at 1.114 mA, 7.56 dBm; m2_iip3_dbm peak at 0.835 mA, 5.19 dBm

tt load 549.0, m2_drain 0.0, vouts 1.8:

| I1 (mA) | One-node calculator (dBm) | Cascode calculator (dBm) | Transient, M1's drain current (dBm) | Transient, OUTS current (dBm) |
|---|---|---|---|---|
| 0.319 | -6.53 | -7.73 | -7.09 | -7.63 |
| 0.384 | -5.23 | -6.03 | -5.67 | -5.91 |
| 0.460 | -3.75 | -4.21 | -4.11 | -4.03 |
| 0.548 | -2.06 | -2.19 | -2.37 | -1.84 |
| 0.651 | -0.06 | 0.17 | -0.35 | 0.96 |
| 0.770 | 2.36 | 3.09 | 2.08 | 5.19 |
| 0.907 | 5.39 | 6.39 | 5.09 | 5.03 |
| 1.063 | 7.85 | 6.29 | 7.56 | 3.11 |
| 1.240 | 6.95 | 4.49 | 6.74 | 2.05 |
| 1.439 | 5.81 | 3.67 | 5.61 | 1.43 |
| 1.660 | 5.21 | 3.18 | 4.92 | 0.87 |
| 1.904 | 7.31 | 2.30 | 4.15 | -0.31 |
| 2.170 | 2.21 | -0.69 | 1.85 | -4.17 |
| 2.455 | -9.94 | -9.60 | -6.28 | -14.14 |
| 2.728 | -11.42 | -12.66 | -4.46 | -17.47 |
<!-- cascode:end -->

## Trim against the sweet spot

Each code at IREF of 100 uA, with I1 from the coil's DC drop, g1 from the source sweep at that current, NF from the noise bench and IIP3 at -30 dBm per tone. Code 4 is the specification's setting. The code of the highest stage IIP3 is marked as the linearity setting, and at every corner it is code 0, the end of the trim.

<!-- trim:begin -->
From `make sweetspot` on fc38050, run folder build/sweetspot, cg_stage extracted.

| Corner | Code | I1 (mA) | g1 (mS) | NF (dB) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Setting |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.970 | 20.4 | 4.77 | 4.29 | 1.47 | linearity, peak at or below code 0 |
| tt | 1 | 1.059 | 21.9 | 4.57 | 3.32 | 0.85 |  |
| tt | 2 | 1.148 | 23.5 | 4.40 | 2.59 | 0.46 |  |
| tt | 3 | 1.236 | 25.0 | 4.25 | 2.12 | 0.21 |  |
| tt | 4 | 1.323 | 26.4 | 4.12 | 1.81 | 0.04 | specification |
| tt | 5 | 1.409 | 27.8 | 4.00 | 1.58 | -0.07 |  |
| tt | 6 | 1.494 | 29.2 | 3.90 | 1.41 | -0.15 |  |
| tt | 7 | 1.579 | 30.6 | 3.80 | 1.25 | -0.23 |  |
| ss_cold | 0 | 0.938 | 24.0 | 3.67 | 1.49 | -2.76 | linearity, peak at or below code 0 |
| ss_cold | 1 | 1.024 | 25.8 | 3.51 | 0.90 | -2.78 |  |
| ss_cold | 2 | 1.110 | 27.6 | 3.37 | 0.51 | -2.76 |  |
| ss_cold | 3 | 1.195 | 29.3 | 3.25 | 0.20 | -2.72 |  |
| ss_cold | 4 | 1.281 | 31.0 | 3.15 | -0.11 | -2.69 | specification |
| ss_cold | 5 | 1.364 | 32.6 | 3.06 | -0.51 | -2.72 |  |
| ss_cold | 6 | 1.448 | 34.2 | 2.97 | -1.13 | -2.89 |  |
| ss_cold | 7 | 1.531 | 35.7 | 2.90 | -2.18 | -3.38 |  |
| ss_hot | 0 | 0.945 | 18.1 | 5.85 | 4.21 | -1.54 | linearity, peak at or below code 0 |
| ss_hot | 1 | 1.033 | 19.6 | 5.60 | 2.85 | -2.03 |  |
| ss_hot | 2 | 1.121 | 21.0 | 5.39 | 1.68 | -2.39 |  |
| ss_hot | 3 | 1.208 | 22.4 | 5.21 | 0.67 | -2.72 |  |
| ss_hot | 4 | 1.295 | 23.8 | 5.05 | -0.39 | -3.12 | specification |
| ss_hot | 5 | 1.381 | 25.2 | 4.90 | -1.72 | -3.76 |  |
| ss_hot | 6 | 1.467 | 26.5 | 4.77 | -3.70 | -4.97 |  |
| ss_hot | 7 | 1.551 | 27.7 | 4.66 | -6.63 | -7.23 |  |
| ff_hot | 0 | 1.045 | 17.9 | 5.65 | 4.39 | 1.14 | linearity, peak at or below code 0 |
| ff_hot | 1 | 1.141 | 19.2 | 5.43 | 3.43 | 0.62 |  |
| ff_hot | 2 | 1.234 | 20.5 | 5.24 | 2.83 | 0.24 |  |
| ff_hot | 3 | 1.327 | 21.8 | 5.08 | 2.40 | -0.04 |  |
| ff_hot | 4 | 1.417 | 23.0 | 4.94 | 2.09 | -0.27 | specification |
| ff_hot | 5 | 1.508 | 24.1 | 4.81 | 1.84 | -0.45 |  |
| ff_hot | 6 | 1.597 | 25.3 | 4.70 | 1.64 | -0.60 |  |
| ff_hot | 7 | 1.685 | 26.4 | 4.60 | 1.47 | -0.72 |  |
<!-- trim:end -->

## Compression, from the model

<!-- compression:begin -->
From `make compression` on 8cf30a0, code 4, IREF 100 uA. Each corner fits the Verilog-A model to its transistors (cg_stage extracted) as the model bench does, then runs one 915 MHz tone on the model from -45 dBm in 1 dB steps until the gain has fallen more than 1 dB, and three steps past.
Gain in dB from the available port voltage to RFOUT over 300 to 500 ns. P1dB is the input level, interpolated, where the gain is 1 dB under its value at -45 dBm. The rise is the gain at the last level less the least gain of the run. Off the harmonics is the RMS of RFOUT off the harmonics of 915 MHz, less its mean and drift, over the tone, at the worst level. A level over 0.1 gives no periodic response and fails the corner. The model bench's own P1dB, against its gain at -30 dBm, and its IIP3 error against the transistors are beside it.

| Corner | Gain at -45 dBm | Gain at -30 dBm | Gain at -20 dBm | Gain at -10 dBm | P1dB (dBm) | Rise after the least gain (dB) | Most off the harmonics | Model bench P1dB (dBm) | Model IIP3 error (dB) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.66 | 15.65 | 15.60 | 13.79 | -11.57 | 0.00 | 0.00 | -11.56 | 0.04 | done |
| ss_cold | 16.34 | 16.34 | 16.29 | 12.90 | -13.75 | 0.00 | 0.00 | -13.74 | 0.17 | done |
| ss_hot | 15.41 | 15.40 | 15.32 |  | -14.34 | 0.00 | 0.00 | -14.32 | 0.38 | done |
| ff_hot | 14.90 | 14.89 | 14.82 | 12.86 | -11.86 | 0.00 | 0.00 | -11.84 | 0.02 | done |

![Gain against input level on the model, P1dB marked](compression.png)
<!-- compression:end -->

## Output spectrum, from the model

<!-- spectrum:begin -->
From `make spectrum` on 5f4cbc6, code 4, IREF 100 uA, 910 and 915 MHz at -30 dBm per tone. Each corner fits the Verilog-A model to its transistors (cg_stage extracted) as the model bench does.
The model runs a window of 2000 ns from 1000 ns (500 kHz resolution), the transistors' own twotone deck a window of 200 ns from 300 ns (5 MHz resolution), both at RFOUT. Products are in dBc against the mean of the two tones. The floor is what the same measurement reads on the source voltage, which holds no distortion. The settling column is the model's product in the first 200 ns of its window less the same in the last 200 ns.

tt:

| Product | Frequency (MHz) | Model, 2 us (dBc) | Transistors, 200 ns (dBc) | Floor, 2 us (dBc) | Floor, 200 ns (dBc) | Model settling (dB) |
|---|---|---|---|---|---|---|
| tone | 910 | 60.73 mV | 61.15 mV |  |  | 0.00 |
| tone | 915 | 60.53 mV | 60.95 mV |  |  | -0.00 |
| IM3 | 905 | -59.5 | -60.1 | -167.9 | -188.1 | 0.00 |
| IM3 | 920 | -60.4 | -60.5 | -167.8 | -188.0 | 0.00 |
| IM5 | 900 | -88.2 | -85.1 | -173.1 | -197.3 | -0.00 |
| IM5 | 925 | -87.7 | -93.6 | -172.9 | -197.1 | -0.01 |
| difference | 5 | -20.1 | -21.0 | -248.4 | -252.9 | 0.00 |
| second harmonic | 1820 | -44.2 | -47.8 | -208.1 | -253.8 | -0.00 |
| sum | 1825 | -38.3 | -41.6 | -208.1 | -255.0 | -0.00 |
| second harmonic | 1830 | -44.1 | -47.6 | -208.1 | -259.6 | -0.00 |

The largest bin of the model's window off the 5 MHz grid is -110.6 dBc.
<!-- spectrum:end -->

## From the SiGe sweet spot to the MOS device

The common-base SiGe HBT has a bias at which the third-order nonlinear current of the device cancels against the second-order current that returns through the source. PLAIT keeps that cancellation with a common-gate nfet_01v8, and four things change on the way. Each is given below with the figure that shows it, from the Volterra calculator or from a run.

<!-- mos:begin -->
Generated by plait/mos_points.py from `make mos` on 68ff3f1. The calculator is plait/volterra.py, and M1's figures come from the sweep_m1 bench (source sweep of M1, cg_stage extracted) and the ac bench, at tt and code 4.

An exponential device from a resistive 50 ohm port (the HBT case), by the calculator:

| beta | Sweet spot, calculator (mA) | VT / (Rs (2 - 1/beta)) (mA) | g1 (mS) | Input conductance (mS) | S11 (dB) |
|---|---|---|---|---|---|
| 5 | 0.2874 | 0.2874 | 11.11 | 13.33 | -14.0 |
| 100 | 0.2600 | 0.2599 | 10.05 | 10.15 | -9.7 |
| infinite | 0.2587 | 0.2586 | 10.00 | 10.00 | -9.5 |

M1 (320 um) at tt against the exponential device:

| Point | M1 | Exponential device or resistive port |
|---|---|---|
| I1 (mA) | 1.308 at code 4 | 0.259 at its sweet spot |
| I1/g1 (mV) | 49.9 | 32.9 for M1 at 0.80 uA, the low end of the sweep (VT is 25.9) |
| g1 g3 / g2^2 | 0.428 | 2/3, and 0.656 for M1 at 0.80 uA |
| g1 (mS), S11 at 915 MHz (dB) | 26.2, -18.9 from the ac bench | 10.0, -9.5 |
| 2/Y(w1 - w2) (ohm) | 2.20 + j3.42 | 43.12 + j0.00 with the port alone at 5 MHz |
| 1/Y(2w) (ohm) | 21.41 - j1.76 | |
| g1 g3 / g2^2 that the null needs at M1's g1 | 0.41 + j0.03 | 1.13 - j0.03 with the port alone at 5 MHz |
| Lowest I1 where M1's ratio meets the need (mA) | 1.336 (4.17 uA/um, g1 26.7 mS) | 0.346 (1.08 uA/um, g1 8.2 mS) with the port alone at 5 MHz |

- Gate current is zero. The base current of an HBT loads the port and enters the cancellation, so its sweet spot is VT / (Rs (2 - 1/beta)), which the calculator finds within 1 nA at each beta above. A MOS has no gate current, so the term is 2, and an exponential device would sit at g1 = 1/(2 Rs) = 10.0 mS, 100 ohm against the 50 ohm port, for S11 of -9.5 dB.
- The drain current is exponential only in weak inversion. Seen from the source, an exponential device keeps I1/g1 constant and g1 g3 / g2^2 at 2/3. M1 comes near that only at the low end of its sweep. At code 4 I1/g1 is 1.52 times its weak-inversion value and g1 g3 / g2^2 has fallen to 0.43, so M1 runs in moderate inversion and its g2 and g3 are not an exponential's.
- The sweet spot becomes a current density set against the 50 ohm source. At code 4 g1 is 26.2 mS and S11 is -18.9 dB, so g1 near 20 mS holds the match. The null needs g1 g3 / g2^2 equal to (2/3) g1 (2/Y(w1 - w2) + 1/Y(2w)), which the port, the coil and the node set. M1's own ratio falls as its inversion rises, that is with I1 per um of width, and first meets the need at 1.34 mA (4.17 uA/um), 0.03 mA above code 4.
- The coil's reactance at the difference frequency enters the cancellation. At 5 MHz the 60 nH coil nearly shorts RFIN, so 2/Y(w1 - w2) is 2.20 + j3.42 ohm against 1/Y(2w) of 21.5 ohm, and the null needs 0.41 where the port alone at 5 MHz would need 1.13. Without the short M1 would meet the need only at 0.35 mA, where g1 of 8.2 mS alone would give S11 of -7.5 dB.

![I1/g1 and g1 g3 / g2^2 of M1 against I1 at tt](mos_points.png)
<!-- mos:end -->

- The calculator holds only M1's DC law, the source admittance and the node capacitance. The stage's own IIP3 peak in the two-tone bench lies below code 0 (section Trim), and the section Sweet spot against the Volterra calculator compares the two.
- Above code 4 M1's ratio from the sweep ripples about the need up to about 1.8 mA (right of the plot), so the calculator's IIP3 has a broad top there rather than one sharp null.
