# PLAIT datasheet

PLAIT is a common-gate low-noise amplifier hard macro on SKY130 for an 863 to 928 MHz receiver. The 50 ohm port drives the source of an nfet_01v8 input device (M1) through an off-chip coil. A cascode (M2) and a res_high_po load set the gain, and a MIM-coupled source follower (M5, with the sink M6) drives the RF port of a passive mixer. A replica bias generator copies the bench current on IREF, with a 3-bit static trim, into the current density of M1. Two static pins switch the macro off (EN) and its gain down by 5 to 7 dB (GAIN).

The core (M1 to M4, the load, the gain-step load and switch, and the bias filter of M1's gate) is drawn, and the figures below come from its extraction. bias_gen and the follower are simulated from their schematics with the estimated wire loads between blocks. The design notes hold how each figure was reached.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every block |
| VSS | supply | 0 V | ground and substrate |
| RFIN | input | DC near VSS (1.28 mV at tt) | source of M1, returned to VSS by the input coil, which carries M1's DC current |
| RFOUT | output | DC 0.47 to 0.51 V at the four corners and 0.39 to 0.60 V at the crossings when on, 0.25 to 0.38 V under VDD when EN is low | follower output, DC coupled into the mixer's RF port. With EN low M5 lifts it and M6 is off |
| IREF | input | 1.15 V at tt with 100 uA | bench current, not less than 100 uA into the pin. No current flows when EN is low |
| TRIM2, TRIM1, TRIM0 | input | static CMOS, VSS or VDD (low below 0.43 V, high above 0.89 V at tt) | trim code of M1's current, TRIM2 the most significant bit |
| EN | input | static CMOS, VSS or VDD | high runs the macro. Low powers it down with no bias current |
| GAIN | input | static CMOS, VSS or VDD | high gives full gain. Low gives 5 to 7 dB less gain with the input match kept |

The DC levels of RFIN and IREF at tt and the trim pin thresholds come from `signoff sim signoff/plait.toml trim_pins --corner tt --samples 0` on 1b08f79, which prints the operating point at code 4 (RFOUT at 0.488 V) and then sweeps one trim pin at a time. RFOUT's range comes from the same operating point on the schematic at the four corners and at the crossings of signoff/crossings.toml (`signoff sim signoff/plait.toml operating --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic` and `signoff sim signoff/crossings.toml operating --samples 0 --schematic` on a84468a): 0.466 to 0.514 V at the corners, 0.392 V at ss, 1.62 V, 85 C, low R and C, 0.421 V at ff, 1.62 V, 85 C, low R and C and 0.599 V at ff, 1.98 V, -40 C, high R and C. A mixer that takes its bias from RFOUT must accept the whole range. IREF sits higher than before the power-down was added, since the pin now reaches the reference diode through the pfet switch that opens it with EN low. It leaves 0.35 V of compliance at 1.62 V.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Bench current into IREF | not less than 100 uA. NF at ss_hot on the rc extraction fails 5.5 dB with 98 uA |
| Trim code | 4 (TRIM2 high, TRIM1 and TRIM0 low) |
| EN, GAIN | high for every figure of the specification |
| Source | 50 ohm port at RFIN |
| Input coil, RFIN to VSS | 60 nH with 5174 ohm in parallel (a Q of 15 at 915 MHz) and 1 ohm of winding in series |
| Coil's winding resistance | 1 ohm for every figure of the specification. At most 3.9 ohm alone, or at most 2 ohm with up to 2.4 mV of ground offset, keeps I1 within a trim step, but NF on the rc extraction then fails 5.5 dB |
| Ground offset, coil's return against the macro's VSS | none for every figure of the specification. At most 3.7 mV either way alone, or at most 2.4 mV with a winding of up to 2 ohm, keeps I1 within a trim step, but NF on the rc extraction then fails 5.5 dB |
| Load at RFOUT | the mixer's RF port, an nfet_01v8 switch of about 100 ohm into 1 pF, with no DC path |

- The coil resonates the capacitance at RFIN in the band and carries M1's DC current of about 1.3 mA to VSS. Its series resistance sets the DC level of RFIN.
- The follower's bias was simulated only with the mixer port as its load, which draws no DC current from RFOUT.
- Every figure takes exactly 100 uA into IREF, and less current raises NF. With 98 uA NF on the rc extraction reads 5.51 dB at ss_hot and 5.53 dB at ff, 1.62 V, 85 C, low R and C, and with 99 uA 5.49 and 5.51 dB (`signoff sim signoff/cg_stage.toml noise --corner ss_hot --at iref=98u,99u` and `signoff sim signoff/crossings_rc.toml noise --corner ff_hot_low_vdd --at iref=98u,99u` on a84468a).
- The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

### Coil resistance and ground offset

M1's source returns through the coil to the board's ground, while its replica M3 has its source on the macro's VSS. A DC drop in the coil, or a ground offset between the two returns, shifts M1's gate-source voltage against the replica's and so its current I1. We hold I1 within one trim step (7 %) of the figures here, which all take the 1 ohm winding and no offset.

| Cause | Effect on I1 | Source |
|---|---|---|
| 1 ohm of winding, against none | 2.4 % lower, since it puts 1.3 mV on RFIN | the design review's reading of the landed netlists (R22) |
| 1 mV of ground offset between M3's source and the coil's return | about 1.9 % | the same reading |

- Winding alone: 7 % / 2.4 % per ohm allows 2.9 ohm more than the 1 ohm winding, so at most 3.9 ohm.
- Offset alone: 7 % / 1.9 % per mV allows 3.7 mV either way.
- Both: 2.4 % per ohm over 1 ohm plus 1.9 % per mV must stay within 7 %. A winding of at most 2 ohm (2.4 %) leaves 4.6 %, so at most 2.4 mV of offset.
- A design run at tt on the schematic reads the same slopes a little lower: 2.3 % for the 1 ohm winding against 1 mohm, and 1.7 % for each mV of offset (plain ngspice on copies of the idle run folder of `signoff sim signoff/plait.toml idle --corner tt --schematic --samples 0` on d6cafbc, the coil's RS edited and a source put in its ground return, I1 as the coil's and the port's current). We derive the limits from the reading's larger figures.
- These limits hold I1, not the noise figure. NF on the core's rc extraction holds 5.5 dB at ss_hot by 0.04 dB with the 1 ohm winding and no offset, and fails at the limits. The table is `signoff sim signoff/cg_stage.toml noise --corner ss_hot` and `signoff sim signoff/crossings_rc.toml noise --corner ff_hot_low_vdd` on copies of a84468a with the coil's RS at 3.9 ohm, or with 3.7 mV between the bench's coil return and VSS (the return above VSS, which lowers I1). The combined limit of 2 ohm with 2.4 mV was not run.

| NF on the rc extraction (dB) | ss_hot | ff, 1.62 V, 85 C, low R and C |
|---|---|---|
| 1 ohm, no offset (the CI run on 1bb94f4) | 5.46 | 5.49 |
| 3.9 ohm, no offset | 5.59 | 5.60 |
| 1 ohm, return 3.7 mV above VSS | 5.60 | 5.60 |
| Limit | at most 5.5 | at most 5.5 |

## Modes

EN and GAIN are static CMOS levels on VDD, like the trim pins, with no logic behind them. Every row of the specification holds with both high.

| EN | GAIN | Mode |
|---|---|---|
| high | high | on, full gain (the specification's mode) |
| high | low | on, gain 5 to 7 dB lower for strong signals, input match kept |
| low | either | powered down: no bias current, no current into IREF, RFOUT 0.25 to 0.38 V under VDD |

- Power-down opens the IREF path inside the macro, stops every mirror leg, pulls the gates of M1, M2 and M6 to VSS and shorts the follower's coupling capacitor. OUTS sits at VDD through the load and M5's gate with it, so M5 lifts RFOUT to 1.24 to 1.73 V at the four corners (sleep bench). A mixer port with a DC path from RFOUT would draw current through M5 while EN is low.
- Over power-down, wake-up and both GAIN changes no device of cg_stage or the follower sees more than 1.98 V from its gate to its source or drain (the gate_voltage row at code 4, every corner and crossing). Two cases stay open in signoff/pending: bias_gen's pfet mirrors read up to 2.00 V at wake-up at ff_hot, and at code 7 at ff, 1.98 V, -40 C, high R and C M5 reads 1.99 V (design run). The mode bench powers down for 400 ns. With 900 ns the signal path read within 2.5 mV of it and bias_gen 5 mV higher (`signoff sim signoff/plait.toml mode --at time_on=940n --at time_low=1640n --at time_high=2040n` at the four corners on c7d1f8c). Shorter power-downs were not run.
- With IREF open, an ideal current source into the pin has nowhere to go. Feed IREF from a source with compliance to VDD (a pfet mirror output, or the source clamped to VDD by a diode). The pin then rises toward VDD while EN is low.
- GAIN low joins a second load to OUTS through a pfet switch. The input match is set by M1 and does not move.
- A GAIN change steps OUTS, which the coupling capacitor carries to the follower's gate, so the gain needs a settling time after each change (below).

## Results

Figures at code 4 and 100 uA from the whole CI run on a clean clone of 1bb94f4 (signoff/cg_stage.toml ended SIGNOFF PASS, and signoff/plait.toml SIGNOFF OPEN on bias_gen's gate voltages, which are pending). The core is drawn: the macro's rows run on its capacitance extraction with parallel fingers merged, and the rows marked rc on its rc extraction, which holds the wire resistance. bias_gen and the follower are simulated from their schematics with estimated wire loads between the blocks. Gain runs from the available port voltage to RFOUT. The two tones are 910 and 915 MHz at -30 dBm each.

### Full gain (EN and GAIN high)

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst-corner margin |
|---|---|---|---|---|---|---|
| Gain at 915 MHz (dB) | at least 10 | 14.87 | 15.48 | 14.46 | 14.22 | 4.22 (ff_hot) |
| S11, worst over 863 to 928 MHz (dB) | at most -9 | -18.8 | -14.0 | -22.5 | -28.6 | 5.0 (ss_cold) |
| S11, rc (dB) | at most -9 | -20.1 | -15.1 | -24.6 | -33.3 | 6.1 (ss_cold) |
| NF at 915 MHz (dB) | at most 5.5 | 4.23 | 3.24 | 5.17 | 5.06 | 0.33 (ss_hot) |
| NF at 915 MHz, rc (dB) | at most 5.5 | 4.49 | 3.51 | 5.46 | 5.30 | 0.04 (ss_hot) |
| IIP3, macro at RFOUT (dBm) | at least -8 (tt), -11 | -1.08 | -1.86 | -2.69 | -3.16 | 6.92 (tt), 7.84 (ff_hot) |
| IIP3, stage at OUTS (dBm) | | 1.89 | 0.16 | 0.07 | 1.95 |  |
| Supply current, VDD and IREF (mA) | at most 8 | 6.78 | | | | 1.22 |
| Stability factor mu, least over 0.1 to 10 GHz | at least 1 | 1.76 | 1.76 | 1.83 | 1.76 | 0.76 (ss_cold) |
| Gain from power-up, transient (dB) | at least 10 | 14.89 | 15.57 | 14.54 | 14.21 | 4.21 (ff_hot) |
| Mismatch yield, 30 samples | at least 0.9 | | 1.0 | | | 0.1 (30 of 30) |
| RFOUT, DC (V) | 0.45 to 0.6 | 0.49 | 0.51 | 0.51 | 0.47 | 0.02 (ff_hot) |
| RFOUT shift for 100 mV more supply (mV) | at most 20 | 11.9 | 16.1 | 15.3 | 11.7 | 3.9 (ss_cold) |
| P1dB from the model, input-referred (dBm) | at least -18, stretch | -12.0 | -13.7 | -14.2 | -12.2 | 3.8 (ss_hot) |

- The supply current is specified at tt only, and the mismatch yield at ss_cold only. The spread of I1 over the 30 samples is 0.045 (sigma over mean).
- The stage's IIP3 and RFOUT's DC level (its mean over the two-tone window) are printed by the two-tone bench of the same run.
- NF on the rc extraction at ss_hot is the closest figure to its limit, 0.04 dB inside. The rc extraction lumps the gate poly of M1's fingers at about four times its noise resistance (design notes), so it reads high.
- signoff/crossings.toml holds the crossings of the specification's ranges with the rows of S11, gain, NF and the transient gain. Its worst NF is 5.38 dB at ss, 1.62 V, 85 C with low R and C. On the core's rc extraction the same crossing reads 5.65 dB, which misses 5.5 dB (signoff/crossings_rc.toml, open).

### Modes

The limits are the project's own rows in signoff/plait.toml, at code 4 and every corner, from the same CI run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Worst-corner margin |
|---|---|---|---|---|---|---|
| Gain step, GAIN high against low, 915 MHz (dB) | 5 to 7 | 6.33 | 5.70 | 5.69 | 6.74 | 0.26 (ff_hot) |
| Gain at GAIN low, 915 MHz (dB) | | 8.54 | 9.78 | 8.77 | 7.47 |  |
| S11 at GAIN low, worst in band (dB) | at most -9 | -17.9 | -13.6 | -21.7 | -24.6 | 4.6 (ss_cold) |
| IIP3 at GAIN low, macro (dBm) | at least 3 (tt), 0 | 5.88 | 3.83 | 5.44 | 5.84 | 2.88 (tt), 3.83 (ss_cold) |
| NF at GAIN low (dB) | at most 7, stretch | 5.58 | 4.27 | 6.46 | 6.68 | 0.32 (ff_hot) |
| Supply current with EN low, VDD and IREF (uA) | at most 1 (tt), 5 | 0.0001 | 0.00004 | 0.0018 | 0.0050 | 4.99 (ff_hot) |
| RFOUT with EN low (V) | | 1.53 | 1.24 | 1.34 | 1.73 |  |
| Turn-on, EN rising, to gain within 0.5 dB (ns) | at most 1000 (tt), 2000 | 374 | 452 | 452 | 334 | 626 (tt) |
| Turn-off, EN falling, to supply under 10 uA (ns) | at most 1000 | 42 | 31 | 53 | 56 | 944 (ff_hot) |
| Settling after GAIN falls, to gain within 0.5 dB (ns) | at most 1000 | 39 | 98 | 98 | 20 | 902 (ss_cold) |
| Settling after GAIN rises, to gain within 0.5 dB (ns) | at most 1000 | 98 | 98 | 177 | 138 | 823 (ss_hot) |
| Gate to source or drain, cg_stage and follower, over the mode changes (V) | at most 1.98 | 1.80 | 1.77 | 1.66 | 1.98 | 0.00 (ff_hot) |
| Gate to source or drain, bias_gen, over the mode changes (V) | at most 1.98 | 1.81 | 1.63 | 1.63 | 2.00 | misses by 0.02 (ff_hot), open |

- The gain at GAIN low comes from the ac_low bench of the same run, and RFOUT with EN low from its sleep bench.
- The step's figures come from the capacitance extraction. The rc extraction, which holds the switch's and the loads' wiring, reads a smaller step, most at the slow corners: 5.63, 5.09, 5.09 and 5.96 dB (the ac_low bench on a copy of signoff/cg_stage.toml on a84468a).
- The IIP3 at GAIN low lies 5.7 to 9.0 dB above full gain, since the follower's share of the IM3, referred to RFIN, falls by the step.
- Turn-on at codes 0 and 7 at ss_cold reads 492 and 511 ns (design run of the mode bench, design notes).
- The gate voltages are read to 10 mV, so a device with its gate at one rail and a terminal at the other reads the supply (M2 in power-down, MS with GAIN low). bias_gen's pfet mirror gates rise up to 19 mV above VDD at wake-up at ff_hot, which stays open.
- The switch of the gain step costs 0.40 to 0.50 dB of full gain and 0.02 to 0.03 dB of NF, against a budget of 0.4 dB (design notes, redrawn cg_stage).
- Settling is read in 20 ns windows, so it comes in steps of the window.

### Model

The Verilog-A model (model/) is delivered with the parameter file that the model bench writes for each corner. The compared two-tone runs on those final parameters, clip included.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Model IIP3 against the transistors (dB) | at most 1.5 | 0.05 | 0.47 | 0.41 | 0.22 |
| Model IIP3 (dBm) | | -1.03 | -2.34 | -3.10 | -3.37 |
| Fitted clip of M1's AC current (mA) | | 1.84 | 1.56 | 1.30 | 1.73 |

- The model's IIP3 and clip come from the model bench of the same CI run.
- Gain and NF of the model agree with the transistors within 0.1 dB. Its stage alone reads lower than the transistors' stage, so a user who takes OUTS from the model sees it pessimistic there.

## Trim

The trim pins are static CMOS inputs with no logic behind them. Each pin is the gate of an nfet_01v8 switch in one mirror leg of bias_gen (1, 2 and 4 units for TRIM0, TRIM1 and TRIM2) and draws no DC current. The code is 4 TRIM2 + 2 TRIM1 + TRIM0, and M1's current is linear in the code, 0.97 mA at code 0 and about 0.087 mA a code at tt. Tie each pin to VSS or VDD, or drive it from a static register on the same supply.

The trim_pins bench sweeps TRIM2 (code 0 to 4) and then TRIM0 (code 0 to 1) from 0 V to VDD with the other two pins low, and reads the step of M1's current from the DC level of RFIN. At tt (`signoff sim signoff/plait.toml trim_pins --corner tt --samples 0` on 1b08f79) it gives:

| Pin | 1 % of the step (V) | 50 % (V) | 99 % (V) |
|---|---|---|---|
| TRIM2 | 0.427 | 0.645 | 0.882 |
| TRIM0 | 0.428 | 0.646 | 0.881 |

- A pin reads as low below 0.43 V and as high above 0.89 V at tt.
- TRIM1 was not swept. Its switch has the same length and finger width as the other two.
- The thresholds were not run at the other corners.

Code 4 is the noise setting, and every figure of the results is at code 4. It runs M1 well above its third-order null, so NF at ss_hot stays at 5.17 dB (5.46 dB on the core's rc extraction). For linearity, step the code down. The stage's IIP3 rises with every step down (from 1.85 to 3.73 dBm at tt between codes 4 and 0), and the macro's IIP3 rises at every corner, by 0.2 to 1.9 dB between codes 4 and 0. Each step down costs 0.1 to 0.25 dB of NF.

Each code at IREF of 100 uA, with I1 from the coil's DC drop, g1 from the source sweep at that current, NF from the noise bench, IIP3 at -30 dBm per tone, and the least VDS of M2 over the two-tone window. The code of the highest stage IIP3 is marked as the linearity setting.

<!-- trim:begin -->
From `make sweep` on 1b08f79, cg_stage extracted.

| Corner | Code | I1 (mA) | g1 (mS) | NF (dB) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Least VDS of M2 (V) | Setting |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.972 | 20.4 | 4.90 | 3.73 | 0.08 | 0.849 | linearity, peak at or below code 0 |
| tt | 1 | 1.061 | 22.0 | 4.69 | 3.10 | -0.42 | 0.796 |  |
| tt | 2 | 1.150 | 23.5 | 4.51 | 2.55 | -0.76 | 0.743 |  |
| tt | 3 | 1.238 | 25.0 | 4.36 | 2.15 | -0.99 | 0.692 |  |
| tt | 4 | 1.325 | 26.5 | 4.23 | 1.85 | -1.16 | 0.641 | specification |
| tt | 5 | 1.412 | 27.9 | 4.11 | 1.63 | -1.28 | 0.590 |  |
| tt | 6 | 1.498 | 29.3 | 4.00 | 1.45 | -1.37 | 0.541 |  |
| tt | 7 | 1.583 | 30.6 | 3.91 | 1.30 | -1.45 | 0.492 |  |
| ss_cold | 0 | 0.951 | 24.3 | 3.77 | 1.57 | -1.66 | 0.591 | linearity, peak at or below code 0 |
| ss_cold | 1 | 1.038 | 26.1 | 3.61 | 1.14 | -1.78 | 0.534 |  |
| ss_cold | 2 | 1.125 | 27.9 | 3.47 | 0.78 | -1.83 | 0.477 |  |
| ss_cold | 3 | 1.211 | 29.6 | 3.35 | 0.47 | -1.84 | 0.421 |  |
| ss_cold | 4 | 1.298 | 31.3 | 3.24 | 0.12 | -1.87 | 0.365 | specification |
| ss_cold | 5 | 1.383 | 32.9 | 3.15 | -0.34 | -1.99 | 0.311 |  |
| ss_cold | 6 | 1.467 | 34.5 | 3.06 | -1.05 | -2.31 | 0.257 |  |
| ss_cold | 7 | 1.551 | 36.0 | 2.99 | -2.27 | -3.15 | 0.205 |  |
| ss_hot | 0 | 0.956 | 18.3 | 5.99 | 3.40 | -0.80 | 0.559 | linearity, peak at or below code 0 |
| ss_hot | 1 | 1.045 | 19.8 | 5.74 | 2.90 | -1.44 | 0.498 |  |
| ss_hot | 2 | 1.134 | 21.3 | 5.52 | 2.00 | -1.90 | 0.437 |  |
| ss_hot | 3 | 1.222 | 22.7 | 5.34 | 1.06 | -2.29 | 0.377 |  |
| ss_hot | 4 | 1.310 | 24.1 | 5.17 | 0.02 | -2.74 | 0.316 | specification |
| ss_hot | 5 | 1.397 | 25.4 | 5.03 | -1.32 | -3.44 | 0.258 |  |
| ss_hot | 6 | 1.483 | 26.7 | 4.90 | -3.36 | -4.74 | 0.202 |  |
| ss_hot | 7 | 1.569 | 28.0 | 4.78 | -6.40 | -7.07 | 0.150 |  |
| ff_hot | 0 | 1.040 | 17.8 | 5.79 | 4.02 | -2.04 | 1.094 | linearity, peak at or below code 0 |
| ff_hot | 1 | 1.134 | 19.1 | 5.57 | 3.26 | -2.56 | 1.046 |  |
| ff_hot | 2 | 1.228 | 20.4 | 5.37 | 2.66 | -2.94 | 0.998 |  |
| ff_hot | 3 | 1.320 | 21.7 | 5.21 | 2.20 | -3.24 | 0.951 |  |
| ff_hot | 4 | 1.410 | 22.9 | 5.06 | 1.86 | -3.46 | 0.905 | specification |
| ff_hot | 5 | 1.500 | 24.0 | 4.93 | 1.60 | -3.64 | 0.859 |  |
| ff_hot | 6 | 1.589 | 25.2 | 4.82 | 1.39 | -3.79 | 0.815 |  |
| ff_hot | 7 | 1.676 | 26.3 | 4.71 | 1.23 | -3.91 | 0.771 |  |
<!-- trim:end -->

- VCAS follows the code, so M1's VDS stays within 16 mV of its value at code 4 over codes 0 to 7 and IREF of 96 to 104 uA, and RFOUT within 17 mV (the same runs, build/sweep/points.md). M2 takes the rest of the change.
- Codes 0 to 2 at ss_hot and codes 0 and 1 at ff_hot give NF of 5.52 to 5.99 dB, over the 5.5 dB that holds at code 4.
- Codes 6 and 7 at ss_hot and code 7 at ss_cold leave M2 less than 0.25 V of VDS at the two-tone trough. At code 7 and ss_hot M2 still keeps 58 mV above its VDSAT (0.150 V at the trough against 0.092 V from `signoff sim signoff/plait.toml operating --corner ss_hot --schematic --at trim_code=7` on 89dd0cd).

![Trim sweep at the four corners](trim_sweep.png)

## Curves

### Frequency response

<!-- curves:begin -->
From `make curves` on 7da1d2b, cg_stage extracted.
Code 4, IREF 100 uA. S11 and gain in dB from the ac bench, NF in dB from the noise bench, at 863, 915 and 928 MHz.

| Corner | S11 863 | S11 915 | S11 928 | Gain 863 | Gain 915 | Gain 928 | NF 863 | NF 915 | NF 928 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -18.9 | -18.8 | -18.8 | 15.26 | 14.90 | 14.81 | 4.19 | 4.23 | 4.24 |
| ss_cold | -14.0 | -14.0 | -14.0 | 15.89 | 15.51 | 15.42 | 3.21 | 3.24 | 3.25 |
| ss_hot | -22.6 | -22.6 | -22.5 | 14.89 | 14.49 | 14.39 | 5.11 | 5.17 | 5.19 |
| ff_hot | -29.8 | -28.9 | -28.7 | 14.55 | 14.24 | 14.16 | 5.03 | 5.06 | 5.07 |

![S11, gain and NF over the band at the four corners](frequency_response.png)
<!-- curves:end -->

### IM3 slope at tt

We read IIP3 at -30, -40 and -50 dBm per tone to set the specification's -30 dBm figure against the small-signal one. Two more levels, -60 and -70 dBm, show the bench's own floor, since the device's IM3 lies far under what the bench reads there.

<!-- slope:begin -->
From `make slope` on ac0074f, cg_stage extracted, with uncommitted edits to documents and schematic notes only.
tt, code 4, 910 and 915 MHz.
Each level ran with the window starting at 300, 700, 1100 ns. We use the later of the first two starts whose stage and macro IIP3 agree within 0.2 dB.

| Level per tone (dBm) | Window | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Stage IM3 (dBc) | Macro IM3 (dBc) | Used |
|---|---|---|---|---|---|---|
| -30.0 | 300 to 500 ns | 1.85 | -1.16 | -63.7 | -57.7 |  |
| -30.0 | 700 to 900 ns | 1.86 | -1.18 | -63.7 | -57.6 | yes |
| -30.0 | 1100 to 1300 ns | 1.86 | -1.18 | -63.7 | -57.6 |  |
| -40.0 | 300 to 500 ns | 1.61 | -1.24 | -83.2 | -77.5 |  |
| -40.0 | 700 to 900 ns | 1.62 | -1.28 | -83.2 | -77.4 | yes |
| -40.0 | 1100 to 1300 ns | 1.62 | -1.29 | -83.2 | -77.4 |  |
| -50.0 | 300 to 500 ns | 0.70 | -3.47 | -101.4 | -93.1 |  |
| -50.0 | 700 to 900 ns | 0.70 | -3.36 | -101.4 | -93.3 | yes |
| -50.0 | 1100 to 1300 ns | 0.70 | -3.36 | -101.4 | -93.3 |  |

| Between (dBm per tone) | Stage slope (dB/dB) | Macro slope (dB/dB) | Lower level reads |
|---|---|---|---|
| -40.0 to -30.0 | 2.95 | 2.98 | third order |
| -50.0 to -40.0 | 2.82 | 2.58 | the floor |

The floor levels ran once each, at the window below.

| Level per tone (dBm) | Window | Stage IM3 (dBc) | Macro IM3 (dBc) | Third order from -40.0 dBm, stage and macro (dBc) | Stage IIP3 read (dBm) | Macro IIP3 read (dBm) |
|---|---|---|---|---|---|---|
| -60.0 | 700 to 900 ns | -115.2 | -103.8 | -123.2 and -117.4 | -2.42 | -8.09 |
| -70.0 | 700 to 900 ns | -121.0 | -112.7 | -143.2 and -137.4 | -9.51 | -13.63 |

- Every level is settled from the start given here, since its stage and macro IIP3 move by less than 0.2 dB to the next start (-30 dBm from 300 ns, -40 dBm from 300 ns, -50 dBm from 300 ns).
- The bench's floor is what it reads at -60 and -70 dBm per tone, where the third-order IM3 lies at least 6 dB lower. It falls with a slope of 1.58 at OUTS and 1.89 at RFOUT, where a third-order product falls with 3, so it is the simulator's and not the device's.
- -50 dBm reads the floor. Its IM3 slope to the level above is 2.82 at OUTS and 2.58 at RFOUT, and the floor's line gives -109.3 and -94.9 dBc there against readings of -101.4 and -93.3 dBc. Its IIP3 readings (0.70 and -3.36 dBm) are not the device's.
- -40 dBm keeps a slope of 3 within 0.1 to -30 dBm, so its IIP3 is the small-signal figure, 1.62 dBm at OUTS and -1.28 dBm at RFOUT. The -30 dBm figure (1.86 and -1.18 dBm) lies 0.24 dB above it at OUTS and 0.10 dB above it at RFOUT.
- The same measurement on the source voltage reads at most -177 dBc, so the resampling and the window add nothing at these levels.
<!-- slope:end -->

### Compression, from the model

<!-- compression:begin -->
From `make compression` on ac0074f, cg_stage extracted, with uncommitted edits to documents and schematic notes only. Code 4, IREF 100 uA. Each corner fits the Verilog-A model to its transistors as the model bench does, then runs one 915 MHz tone on the model from -45 dBm in 1 dB steps until the gain has fallen more than 1 dB, and three steps past.
Gain in dB from the available port voltage to RFOUT over 300 to 500 ns. P1dB is the input level, interpolated, where the gain is 1 dB under its value at -45 dBm. The rise is the gain at the last level less the least gain of the run. Off the harmonics is the RMS of RFOUT off the harmonics of 915 MHz, less its mean and drift, over the tone, at the worst level. A level over 0.1 gives no periodic response and fails the corner. The model bench's own P1dB, against its gain at -30 dBm, and its IIP3 error against the transistors are beside it.

| Corner | Gain at -45 dBm | Gain at -30 dBm | Gain at -20 dBm | Gain at -10 dBm | P1dB (dBm) | Rise after the least gain (dB) | Most off the harmonics | Model bench P1dB (dBm) | Model IIP3 error (dB) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.84 | 14.83 | 14.75 | 12.68 | -12.03 | 0.00 | 0.00 | -12.00 | 0.03 | done |
| ss_cold | 15.47 | 15.46 | 15.40 | 12.05 | -13.73 | 0.00 | 0.00 | -13.71 | 0.47 | done |
| ss_hot | 14.49 | 14.48 | 14.38 |  | -14.24 | 0.00 | 0.00 | -14.22 | 0.39 | done |
| ff_hot | 14.17 | 14.15 | 14.02 | 11.96 | -12.25 | 0.00 | 0.00 | -12.20 | 0.01 | done |

![Gain against input level on the model, P1dB marked](compression.png)
<!-- compression:end -->

### Output spectrum, from the model

<!-- spectrum:begin -->
From `make spectrum` on ac0074f, cg_stage extracted, with uncommitted edits to documents and schematic notes only. Code 4, IREF 100 uA, 910 and 915 MHz at -30 dBm per tone. Each corner fits the Verilog-A model to its transistors as the model bench does.
The model runs a window of 2000 ns from 1000 ns (500 kHz resolution), the transistors' own twotone deck a window of 200 ns from 300 ns (5 MHz resolution), both at RFOUT. Products are in dBc against the mean of the two tones. The floor is what the same measurement reads on the source voltage, which holds no distortion. The settling column is the model's product in the first 200 ns of its window less the same in the last 200 ns.

tt:

| Product | Frequency (MHz) | Model, 2 us (dBc) | Transistors, 200 ns (dBc) | Floor, 2 us (dBc) | Floor, 200 ns (dBc) | Model settling (dB) |
|---|---|---|---|---|---|---|
| tone | 910 | 55.23 mV | 55.59 mV |  |  | 0.00 |
| tone | 915 | 55.03 mV | 55.38 mV |  |  | -0.00 |
| IM3 | 905 | -57.7 | -57.7 | -167.9 | -188.1 | 0.00 |
| IM3 | 920 | -58.3 | -58.1 | -167.8 | -188.0 | 0.00 |
| IM5 | 900 | -88.5 | -85.3 | -173.1 | -197.3 | -0.00 |
| IM5 | 925 | -87.9 | -94.3 | -172.9 | -197.1 | -0.00 |
| difference | 5 | -19.6 | -20.2 | -249.5 | -252.9 | 0.00 |
| second harmonic | 1820 | -42.6 | -46.0 | -208.1 | -253.8 | -0.00 |
| sum | 1825 | -36.6 | -39.9 | -208.1 | -255.0 | -0.00 |
| second harmonic | 1830 | -42.6 | -46.0 | -208.2 | -259.6 | -0.00 |

The largest bin of the model's window off the 5 MHz grid is -113.7 dBc.
<!-- spectrum:end -->

## Layout

The drawn core, cg_stage (M1 to M4, RL, the gain-step load RS with its switch MS and CS, the bias filter of VG and the VG and VCAS MIMs), from layout/cg_stage.tcl. It is 131.04 by 105.23 um. RFIN, IREP and VCAS leave on the bottom edge, VSS on the bottom and left, OUTS, GAIN and VDD on the right, which will face the follower. The design notes give its drawing, wire resistance and extracted figures.

![Layout of cg_stage](layout_cg_stage.png)
