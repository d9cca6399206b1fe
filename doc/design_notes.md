# PLAIT design notes

PLAIT drives the source of a common-gate nfet_01v8 (M1) from the 50 ohm port through an off-chip coil, cascodes it with M2 into a res_high_po load, and buffers the load with a MIM-coupled source follower into the mixer port. A replica of M1 and M2 (4 fingers each against their 64) sits in cg_stage beside them and carries the trimmed current that bias_gen delivers on IREP, so the current density of M1 follows the bench current and the trim code.

The sections up to the layout come from the schematic netlists of the leaf cells with the estimated wire loads of plait_lna. From the section on crossings on, cg_stage is drawn and every figure comes from its extraction, with bias_gen, the follower and the bench loads from their schematics. Every figure is at code 4 and a bench current of 100 uA unless a note says otherwise.

## Results of the first cut

Figures from `signoff run signoff/plait.toml` (whole, 2026-12-24, 43 s on 8 cores), schematic.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| function gain (dB) | at least 10 | 16.02 | 16.74 | 15.61 | 15.26 |
| IIP3 (dBm) | at least -8 (tt), -11 | -3.00 | -3.43 | -6.01 | -5.38 |
| S11, worst in band (dB) | at most -9 | -22.6 | -15.8 | -29.7 | -41.9 |
| Gain at 915 MHz (dB) | at least 10 | 16.04 | 16.83 | 15.77 | 15.31 |
| NF at 915 MHz (dB) | at most 5.5 | 4.30 | 3.30 | 5.27 | 5.08 |
| mu, least over 0.1 to 10 GHz | at least 1 | 2.49 | 2.50 | 2.63 | 2.49 |
| Supply current (mA) | at most 8 | 4.01 | | | |
| Mismatch yield, 30 samples | at least 0.9 | | 1.0 | | |

The tightest row is NF at ss_hot, 0.23 dB inside its limit.

## Noise contributors at tt

From the noise bench's summary run in the same signoff run, read with `python3 -m plait.contributors build/signoff/plait/spec/noise/tt/run.log 4.30479`. F is 2.69 at tt.

| Device | Share of added noise | Share of F |
|---|---|---|
| M1 | 0.621 | 0.390 |
| RL body | 0.185 | 0.117 |
| M5 | 0.060 | 0.038 |
| M6 | 0.055 | 0.034 |
| M2 | 0.053 | 0.033 |
| RL heads | 0.010 | 0.007 |
| follower bias resistor | 0.006 | 0.004 |
| coil loss | 0.006 | 0.004 |
| mixer switch M7 | 0.003 | 0.002 |
| every bias filter and replica in bias_gen | below 0.001 | below 0.001 |

The bias filters of bias_gen are 5.2 kohm each (RFC, RFF, RFB) into the MIM at each gate: 1.8 pF at VFG (CFF) for a corner near 17 MHz, and 3.6 pF at VCAS (CG2 in cg_stage) and at VBF (CB in the follower) for about 8.5 MHz. These corners follow from the resistor and MIM values of the schematics (MIM units of 30 by 30 um at 2 fF/um2), not from a run.

## Trim, width trial and the four-corner sweep

M1 and M2 stay at 320 um (64 fingers of 5 um, L=0.15) with M3 and M4 at 20 um. Code 4 now runs M1 at 1.32 mA at tt, where NF at ss_hot is 4.99 dB, and the trim steps by 0.087 mA a code. Code 7 is bounded by M2's headroom at ss_hot and code 0 falls to 0.97 mA. The stage's IIP3 peak (0.72 to 0.88 mA) lies below code 0 at every corner. Every figure here is on the schematic, at commit 02a4dc3 unless a line says otherwise.

A whole `signoff run signoff/plait.toml -j 3` on 147544d ended SIGNOFF OPEN with only model_iip3 open (4 min 19 s on 3 cores). At code 4 it gave NF of at most 4.99 dB (ss_hot), IIP3 of 0.16 dBm at tt and at least -3.19 dBm (ss_hot), S11 of at most -14.1 dB (ss_cold), gain of at least 15.30 dB (ff_hot), mu of at least 1.83, 6.63 mA of supply current and a mismatch yield of 1.0. The stretch row replica_spread read 0.0519 against 0.05.

### Trim law

bias_gen mirrors IREF into units of 6.25 uA. The base leg has 10 units and the legs 1, 2 and 4 units, and the pfet mirror MP0 to MP1 is 17 to 16 fingers, so IREP is (10 + code) x 5.88 uA and M1 carries about 16 times that. The first cut had a base of 8 units and a 1 to 1 mirror (code 4 at 1.21 mA, 0.094 mA a code).

| Code | I1 at tt (mA) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 0.969 | 0.949 | 0.953 | 1.035 |
| 4 | 1.322 | 1.295 | 1.307 | 1.406 |
| 7 | 1.579 | 1.547 | 1.564 | 1.671 |
| I0, dI of a straight fit (mA) | 0.972, 0.0871 | 0.951, 0.0855 | 0.955, 0.0873 | 1.040, 0.0908 |

I1 comes from `make sweep` (below), read from the DC level of RFIN with the coil, its loss and the port. The fit misses no point by more than 5 uA. ff_hot runs 6 % above tt, mostly because its replica ratio reads 16.8 against 15.9 at tt at code 4 (operating bench).

Three bounds set the law:

| Bound | Where | Figure | Needed |
|---|---|---|---|
| NF at code 4 | ss_hot | 4.99 dB | at most 5.0 dB |
| least VDS of M2 minus its VDSAT, code 7 | ss_hot | 0.148 - 0.092 = 0.056 V | at least 0.05 V |
| the same | ss_cold | 0.212 - 0.062 = 0.150 V | at least 0.05 V |
| least VDS of M2 at code 4 | tt, ss_cold, ss_hot, ff_hot | 0.622, 0.355, 0.295, 0.880 V | at least 0.25 V |

The least VDS of M2 is the twotone bench's m2_vds_min_v from `make sweep`. VDSAT is BSIM's, from `signoff sim signoff/plait.toml operating --corner tt,ss_cold,ss_hot,ff_hot --at trim_code=0,4,7 --schematic` (benches/operating.sp, design runs only). NF falls by about 0.15 dB per code at ss_hot, so code 4 cannot come down. M2's margin at ss_hot shrinks by about 30 mV per 0.05 mA, so dI cannot grow, and code 0 of 0.97 mA is as low as both bounds allow. With code 4 left at 1.21 mA, code 0 could reach about 0.73 mA, below the peak at tt, ss_hot and ff_hot, at 5.19 dB of NF at ss_hot.

### Width trial

`signoff sim signoff/plait.toml twotone --corner tt --at trim_code=0,...,7 --samples 0` with the schematic edited for each run and then restored: M1 and M2 at each width, M3 and M4 at 1/16 of it, and for the peak a finer trial trim in bias_gen (MN0 of 32 units, MNF of 16 units to keep its 50 uA, base of 14 and 22 units, 0.047 mA a code from 0.70 to 1.37 mA). g1 (gm + gmbs of M1) from the operating bench with `--schematic` at the peak's code, NF from `signoff sim signoff/plait.toml noise --corner ss_hot` at the peak's code and at code 4 of the trim law above.

| M1 and M2 | Stage IIP3 peak at tt (dBm) | I1 there (mA) | g1 there (mS) | NF at ss_hot there (dB) | NF at ss_hot at code 4 (dB) | Stage, macro IIP3 at code 4, tt (dBm) | Gain at code 4, tt (dB) |
|---|---|---|---|---|---|---|---|
| 320 um, 64 fingers (chosen) | 6.67 | 0.879 | 18.4 | 6.03 | 4.99 | 2.05, 0.16 | 16.14 |
| 480 um, 96 fingers | 2.71 | 0.974 | 21.2 | 5.95 | 5.09 | 1.58, -0.05 | 14.96 |
| 640 um, 128 fingers | 1.06 | 1.155 | 25.5 | 5.79 | 5.39 | 0.88, -0.31 | 13.74 |

- A wider device moves the peak up in current, as expected, but the peak flattens from 6.7 to 1.1 dBm, and the stage at 640 um never reaches what 320 um gives at code 4.
- The wider M2 loads D1 and OUTS. At 640 um, 1.22 mA and the first-cut follower, M2's share of the added noise at ss_hot rose from 7 % to 18 % and M5 and M6 from 12 % to 20 %, and the gain fell by 2.4 dB. M1 at 640 um with M2 kept at 320 um gave 5.19 dB against 5.27 dB at that current (before the follower repairs), so M1's width alone buys under 0.1 dB.
- Only 320 um meets 5.0 dB at ss_hot at code 4. 480 um would need code 4 at about 1.38 mA, 0.40 mA above its peak against 0.44 mA for 320 um. That is nearly a tie in current, but 480 um's code 7 bound then leaves about 0.065 mA a code, so its peak would sit six codes under code 4 against five, and its peak is 4 dB lower with 1.2 dB less gain. We kept 320 um (commit bb30b57) and the layout is drawn from it.

### Four-corner sweep

`make sweep` is the one trim sweep. It runs the source sweep of M1, the two-tone bench at codes 0 to 7 and IREF of 96, 100 and 104 uA at -30 and -40 dBm per tone, and the noise bench at every code, at the four corners, each a `signoff sim signoff/plait.toml` call in the Makefile. `python3 -m plait.trim` then writes the trim table of the datasheet (section Trim, with doc/trim_sweep.png), the sweet-spot table below (section Sweet spot against the calculator, with doc/sweet_spot.png) and the table of every point into build/sweep/points.md. It fails when a corner, code or IREF has no data, or when M1's VDS or RFOUT moves more than 30 mV from code 4. The figures here come from the two runs on fc38050 that it joins: the trim sweep (22 min with `JOBS=3`, beside the sweet-spot sweep on five more cores) and the sweet-spot sweep (106 min with `JOBS=5`), with cg_stage extracted. The trim sweep's own verdict missed nf at ss_hot codes 0 and 1 and ff_hot code 0, cascode_headroom at ss_hot codes 6 and 7 and ss_cold code 7, and iip3_stretch at ss_hot codes 4 to 7 and ss_cold code 7, because those rows are meant for code 4 (iip3_stretch at tt only).

At or below code 0 at every corner, the stage's IIP3 peaks at 0.970 mA (4.29 dBm, NF 4.77 dB) at tt, 0.938 mA (1.49 dBm, NF 3.67 dB) at ss_cold, 0.945 mA (4.21 dBm, NF 5.85 dB) at ss_hot and 1.045 mA (4.39 dBm, NF 5.65 dB) at ff_hot (datasheet, trim table).

- The stage's IIP3 still rises at code 0 at every corner. A finer trial trim (0.05 mA a code, twotone at each corner after the first follower commit and before the trim change) put the peak at 0.88 mA at tt (6.7 dBm), 0.87 mA at ss_hot (7.1 dBm), 0.72 to 0.77 mA at ss_cold (5.3 dBm) and 0.89 mA at ff_hot (7.2 dBm). These trial points used the measurement before its cubic resampling (below), so their peaks are good to about 0.3 dB.
- At ss_hot the stage falls from 4.3 dBm at code 0 to -0.4 dBm at code 4 and -5.7 dBm at code 7, where M2 nears its VDSAT at the trough. The macro follows from -1.5 to -6.5 dBm, still above the -11 dBm row.
- Trim extremes that miss a limit meant for code 4: NF 5.85 and 5.60 dB at ss_hot codes 0 and 1 and 5.63 dB at ff_hot code 0 (limit 5.5), and M2's least VDS below 0.25 V at ss_hot codes 6 and 7 and ss_cold code 7 (its VDSAT margin holds, see the trim extremes below).

### Two-tone window

At code 0, the code nearest the null at every corner, we reran copies of the sweep's twotone run folders with plain ngspice (the folder's own start-up file copied beside the deck) and only the `tran` line changed, then measured them with `python3 -m plait.measure twotone`. Stage IIP3 in dBm:

| Corner | 50 to 250 ns, 10 ps steps, linearize (bench before) | 1050 to 1250 ns, same | 50 to 250 ns, 5 ps, resampled | 300 to 500 ns, 5 ps, resampled (bench now) | 1050 to 1250 ns, 5 ps, resampled | Bench now minus late |
|---|---|---|---|---|---|---|
| tt | 5.38 | 5.71 | 5.24 | 5.18 | 5.16 | +0.02 |
| ss_cold | 2.38 | 1.82 | 2.35 | 1.93 | 1.89 | +0.03 |
| ss_hot | 5.88 | 5.30 | 5.73 | 5.15 | 5.12 | +0.03 |
| ff_hot | 4.90 | 4.70 | 4.90 | 4.70 | 4.69 | +0.00 |

The macro moves by at most 0.07 dB between the bench's window and the late one. Two effects were mixed in the old window:

- Near the null the IM3 at OUTS is 70 to 76 dB under each tone of about 70 mV, 10 to 25 uV. linearize interpolates linearly between time points up to 10 ps apart, which errs by up to 4e-4 of a 915 MHz tone, about 30 uV. On the first cut at tt, code 0, the stage read 5.1 to 7.6 dBm over 200 ns windows from 50 to 1250 ns. A reltol of 1e-6, 1e-7 and 1e-8 moved it to 6.9, 7.7 and 6.9 dBm without converging. With steps of at most 2 ps it read 6.46 to 6.47 dBm at reltol 1e-5 to 1e-7, and 6.47 dBm with 1 ps. The deck now writes its own time points at steps of at most 5 ps and the measurement resamples them by cubic interpolation. At ss_hot code 0 this reads 5.12 to 5.15 dBm from 300 ns on, against 5.12 to 5.13 dBm from 600 ns on in a 2 ps run at reltol 1e-6.
- With the error gone, the 50 ns start still read 0.46 dB high at ss_cold and 0.61 dB at ss_hot: the follower's coupling and the bias filters settle over about 300 ns at the high-R corners. The window now starts at 300 ns. A twotone run takes about 18 s instead of 5 s.

### Gate resistance of M1 (R15)

We computed M1's gate resistance from 48 ohm per square poly: a finger of 5 by 0.15 um is 1.6 kohm, so 64 fingers contacted at both ends, as the layout is drawn, give 2.1 ohm and contacted at one end 8.4 ohm. Noise runs at ss_hot, code 4, outside CI, on copies of the sweep's run folder with res_generic_po (W=5, L=0.217 or 0.868) between VG and M1's gate in cells.spice, not committed:

| Gate resistance | At ss_hot, from the kit's model | NF at ss_hot (dB) |
|---|---|---|
| none (schematic) | | 4.99 |
| 2.1 ohm, both ends contacted | 2.59 ohm | 5.05 |
| 8.4 ohm, one end contacted | 10.3 ohm | 5.23 |

The resistor's thermal noise appears in the contributor list. The drawn gate adds 0.06 dB at ss_hot, which takes NF from 4.99 to 5.05 dB, above the 5.0 dB target and inside the 5.5 dB limit. No bench carries it.

### Noise budget at ss_hot

What each part adds to NF at ss_hot, code 4, and where it comes from. The last two lines are in no row's simulation.

| Line | NF (dB) | From |
|---|---|---|
| schematic | 4.99 | the noise bench at ss_hot (gate resistance table above) |
| core extracted, capacitance only | 5.05 | CI run on 480e8ca |
| gate poly of M1, 2.1 ohm with both ends contacted | about +0.06 (the review's reading gives 0.07) | the R15 run above. The kit's nfet has rgatemod = 0, so no extraction carries it |
| wire resistance of the landed core, rc extraction | 6.01 against 5.05 with capacitance only | the design review's rc extraction of the landed cg_stage (R17). The redrawn core is judged by the nf row of signoff/cg_stage.toml on its rc extraction |

## Follower, headroom and noise repairs

We raised the follower's current, widened M5, lifted RFOUT and lowered VCAS. The figures below are at code 4 on the schematic, from runs of `signoff sim signoff/plait.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0` (benches ac, noise, twotone, idle and stability, and oppoint with `--schematic`) on the follower commit 262a79c, with the oppoint bench of the commit after it (c5c1415, since folded into the operating bench). The first-cut figures are the same commands on 86eafa3.

### Changes

| Device | First cut | Now | Reason |
|---|---|---|---|
| M6 (follower) | 50 fingers of 5 um, L=0.5, 2.4 mA | 100 fingers of 5 um, L=1, 4.9 mA | the mixer port's current becomes a small share of the bias, and L=1 lowers gm6 and its noise |
| MBR (bias_gen) | 1 finger of 5 um, L=0.5 | 1 finger of 5 um, L=1 | mirror of M6 at the same length |
| M5 (follower) | 24 fingers of 5 um | 40 fingers of 5 um | the same current density at twice the current |
| RFR (bias_gen) | L=20 um | L=26.5 um | RFOUT from 0.46 to 0.58 V at tt, more VDS for M6 |
| RCR (bias_gen) | L=40 um | L=24 um | M1 from 0.53 to 0.34 V of VDS at ss_hot, M2 takes the rest |

CC, CB, RFG and the filters are unchanged. Halving CC cost 0.25 dB of gain in a design run, so CC is not a lever worth a longer settling of the coupling.

### Results

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| NF at 915 MHz (dB) | at most 5.5, target 5.0 | 4.27 | 3.26 | 5.19 | 5.11 |
| mu, least over 0.1 to 10 GHz | at least 1 | 1.86 | 1.83 | 1.91 | 1.85 |
| Gain at 915 MHz, ac (dB) | at least 10 | 15.89 | 16.68 | 15.73 | 15.05 |
| S11, worst in band (dB) | at most -9 | -22.1 | -15.7 | -28.5 | -42.2 |
| IIP3 of the macro at RFOUT (dBm) | at least -8 (tt), -11 | 0.31 | -2.04 | -2.37 | -0.12 |
| IIP3 of the stage at OUTS (dBm) | | 2.89 | 0.88 | 1.22 | 2.63 |
| Stage minus macro (dB) | target 1.5 | 2.58 | 2.92 | 3.59 | 2.75 |
| m2_vds_min (V) | at least 0.25 | 0.679 | 0.417 | 0.362 | 0.931 |
| Mean VDS of M1 (V) | about 0.3 | 0.308 | 0.317 | 0.342 | 0.296 |
| RFOUT mean (V) | 0.45 to 0.6 | 0.577 | 0.543 | 0.558 | 0.541 |
| RFOUT at the two-tone trough (V) | | 0.448 | 0.402 | 0.432 | 0.424 |
| VDSAT of M6, oppoint (V) | | 0.233 | 0.188 | 0.274 | 0.269 |
| M6 above VDSAT at the trough (V) | at least 0.05 at ss_cold | 0.215 | 0.214 | 0.158 | 0.155 |
| Current in M5 and M6, oppoint (mA) | 4 to 5 | 4.88 | 4.84 | 4.88 | 4.89 |
| Supply current, idle (mA) | at most 8 (tt) | 6.50 | 6.43 | 6.47 | 6.60 |

The first cut gave a macro IIP3 of -3.23, -3.43, -6.00 and -5.38 dBm with the stage at 1.33, -1.49, -4.80 and 1.39 dBm, m2_vds_min of 0.500, 0.230, 0.168 and 0.767 V, and RFOUT of 0.458, 0.474, 0.495 and 0.431 V (same order of corners). The stage at ss_hot and ss_cold was held back by the cascode, not by M1. Lowering VCAS alone moved the stage at ss_hot from -4.80 to +1.22 dBm in a design run.

A whole `signoff run signoff/plait.toml -j 1` on 262a79c with the oppoint bench ended SIGNOFF OPEN with only model_iip3 open (4 min 33 s on one core). The function row gave 15.04 to 16.67 dB. The stretch row replica_spread read 0.0530 against 0.05 at ss_cold.

### Trim extremes

`signoff sim signoff/plait.toml twotone --corner ss_cold --at trim_code=0,7 --samples 0` and the same at ss_hot:

| Corner, code | I1 (mA) | m2_vds_min (V) | M1 VDS (V) | RFOUT trough (V) | Macro IIP3 (dBm) |
|---|---|---|---|---|---|
| ss_cold, 0 | 0.816 | 0.638 | 0.341 | 0.415 | -2.00 |
| ss_cold, 7 | 1.458 | 0.262 | 0.302 | 0.397 | -2.32 |
| ss_hot, 0 | 0.818 | 0.599 | 0.371 | 0.448 | -0.25 |
| ss_hot, 7 | 1.473 | 0.197 | 0.323 | 0.427 | -4.88 |

At code 7 and ss_hot M2 keeps 0.197 V at the trough, 0.108 V above its VDSAT of 0.089 V (`signoff sim signoff/plait.toml oppoint --corner ss_hot,ss_cold --at trim_code=7 --schematic --samples 0`), where the review (R12) estimated the first cut below VDSAT. At code 7 M1 keeps 0.32 V against a VDSAT of 0.088 V. M6 stays at least 0.2 V above its VDSAT at ss_cold at both codes.

### The follower still hides part of the stage

The macro now stays 2.6 to 3.6 dB under the stage, against the target of 1.5 dB. More current does not close it.

| M6 at tt | Macro IIP3 (dBm) | Stage IIP3 (dBm) | Stage minus macro (dB) | NF at ss_hot (dB) |
|---|---|---|---|---|
| 100 fingers, L=0.5 | 0.28 | 2.73 | 2.45 | 5.23 |
| 100 fingers, L=1 (chosen) | 0.31 | 2.89 | 2.58 | 5.19 |
| 140 fingers, L=1 (1.4 times the current) | -0.11 | 2.44 | 2.55 | 5.17 |

Each row is `signoff sim` of twotone at tt and noise at ss_hot with the schematic edited for that run and then restored. Design runs (plain ngspice on copies of the tt twotone run folder with the cells patched, M5 and M6 scaled together) explain why:

- From 100 to 140 fingers of M6 (about 4.8 to 6.8 mA) the follower's own IM3 at RFOUT, what remains after the stage's IM3 carried through the follower's gain, fell only from -66.7 to -68.1 dBc. The stage's IM3 sits near -65.5 dBc and in phase with it. A hand estimate of M5's square law at 0.3 mA of port current per tone gives near -90 dBc, so M5's current swing is not the limit.
- An ideal current sink in place of M6 took the follower's part down by about 6 dB at 905 MHz. M6 from L=0.15 to 1 um at the same current density moved it by under 2 dB, and 200 or 400 fingers at the same current (lower VGS) made it 1 and 6 dB worse.
- Raising RFOUT helps, through M6's VDS. With the first-cut follower, RFR from 20 to 32 um (RFOUT 0.46 to 0.70 V) moved the macro from -3.23 to +0.20 dBm. The 0.6 V ceiling at the upper corners stops this near 0.58 V.
- Tying M5's body to its source (a deep n-well device) raised the follower's gain by 1.6 dB and left the gap at 2.1 to 2.6 dB.
- Widening M5 beyond 40 fingers loads OUTS, lowers the stage's gain and its IM3 with it, and leaves the gap where it is.

The gap of 1.5 dB at 4 to 5 mA is therefore not met, and we found no change of the follower within 8 mA and 1.62 V that closes it. An ideal 15 to 25 ohm degeneration under M6 (design runs) left the gap at 2.6 dB at tt.

### Noise, which change bought what

Parts of F - 1 at ss_hot from the noise bench's contributor table (share times F - 1). "Follower" is 262a79c with RCR put back to L=40 for one run.

| Device | First cut | Follower | Follower and VCAS |
|---|---|---|---|
| M1 | 1.510 | 1.510 | 1.539 |
| RL body | 0.354 | 0.354 | 0.352 |
| M2 | 0.167 | 0.167 | 0.176 |
| M5 | 0.147 | 0.112 | 0.110 |
| M6 | 0.134 | 0.080 | 0.079 |
| RL heads, coil, RFG, M7, bias filters | 0.053 | 0.048 | 0.047 |
| F - 1 | 2.365 | 2.272 | 2.303 |
| NF at ss_hot (dB) | 5.27 | 5.15 | 5.19 |
| NF at ff_hot (dB) | 5.08 | 4.96 | 5.11 |

- The follower at 4.9 mA and M6 at L=1 bought 0.12 dB at ss_hot (M5 and M6 from 12 % to 8 % of the added noise). L=1 instead of 0.5 accounts for 0.04 dB of it (table above).
- Lowering VCAS cost 0.04 dB at ss_hot and 0.16 dB at ff_hot. M1's part grows as its VDS falls (at ff_hot from 1.319 to 1.411 as VDS goes from 0.45 to 0.30 V), and M2's part grows with it. At ff_hot the supply leaves room that the fixed VCAS does not use; a VCAS that rises with VDD would give M1 the spare volts there and keep M2's margin at 1.62 V.
- RL's share is 15 % of the added noise at ss_hot. A design run with RL 9 % longer (600 ohm) bought 0.04 dB and cost 1.6 dB of stage IIP3 at ss_hot, so RL stays at 550 ohm.

Contributors at ss_hot, `python3 -m plait.contributors build/c4_noise/spec/noise/ss_hot/run.log 5.1891`, from `signoff sim signoff/plait.toml noise --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 1 --out build/c4_noise` on 262a79c:

| Device | Share of added noise | Share of F |
|---|---|---|
| M1 | 0.668 | 0.466 |
| RL body | 0.153 | 0.107 |
| M2 | 0.077 | 0.053 |
| M5 | 0.048 | 0.033 |
| M6 | 0.034 | 0.024 |
| RL heads | 0.008 | 0.006 |
| coil loss | 0.005 | 0.004 |
| follower bias resistor RFG | 0.005 | 0.004 |
| mixer switch M7 | 0.001 | 0.001 |

NF at ss_hot is 5.19 dB and misses the 5.0 dB target. M1 carries two thirds of the added noise, and the follower's part is down to 8 %, so the rest has to come from M1's width trial.

## Layout of cg_stage

This section describes the landed core. The section "Redrawn cg_stage" at the end of these notes replaces its floorplan, wiring and figures.

`make layout` runs layout/cg_stage.tcl in Magic and writes build/gds/cg_stage.gds in a few seconds. The script draws every device with the kit's generators and every wire and via by hand. All sizes stand at its top. It draws the sizes kept by the width trial (M1 and M2 at 320 um, M3 and M4 at 20 um). The figures below come from the second pass, which redrew the RF wiring to cut the capacitance of D1, RFIN and OUTS. The devices, rows and floorplan did not move.

### Floorplan

The cell is 131.04 by 103.42 um (the script's last line in build/gds/cg_stage.log), 13,552 um2 by the lvs figure of `signoff run signoff/cg_stage.toml`.

- Two transistor rows, 46 by 17 um inside one p+ tap ring. Row A holds a dummy of 2 fingers, M1 (64 fingers), M3 (4 fingers) and a second dummy. Row B directly above it holds a dummy, M2, M4 and a dummy at the same places, so M2's source columns stand straight above M1's drain columns. Every device has 5 um fingers at L 0.15 on one 0.54 um gate pitch, with the same orientation. The dummies have gate, source and drain on VSS.
- Each gate finger of all four devices has a poly contact at both ends (`topc 1 botc 1`, min_allc 0), tied by 1 um metal-1 bars above and below its row. M1's bars meet at a strap at its left end (VG), M3's at its right end (IREP).
- The generator's metal 1 covers only the half of each source and drain column that takes its via (viasrc and viadrn of 45 %, staggered), so no two neighbouring columns face each other on metal 1. Local interconnect still runs the full column.
- The tap ring is the cell's only substrate tie. It carries metal 1 on three sides. Its top side stays on local interconnect so that VG, VCAS and IREP leave on metal 1.
- RL sits left of the ring as four 5.73 by 18.1 um strips. The inner two are RL, and the outer two are dummies with both heads on VSS.
- RFG sits right of the ring, from the IREP line to the VG line.
- CG1 (six 30 by 30 um units, 3 by 2) and CG2 (two units, 1 by 2) fill a band across the top. Their bottom plates share one metal-3 plane at VSS. Only the bias lines and the VSS strap run beneath the band, never the RF path.

| Net | Metal | Drawn |
|---|---|---|
| RFIN | metal 2 | 1.1 um bus along the bottom edge of row A over M1's source vias, then a 4 um lead down through the bottom of the ring |
| D1 | metal 2 | 33 straps 0.38 um wide, each from an M1 drain column straight up to the M2 source column above it, tied by one 0.5 um bar between the two gate bars |
| OUTS | metal 2 | 1.1 um bus along the top edge of row B over M2's drain vias, then a 1 um lead sideways to the lower heads of RL |
| VDD | metal 2 | 2.2 um bar on the upper heads of RL |
| VSS | metal 1 | tap ring, dummies and the strap up to the metal-3 plane |

No bus of one RF net lies over the columns or vias of another. RFIN and OUTS keep to the outer edges of their rows and D1 to the gap between them. Each column's via is 0.26 by 1.0 um at the end of the column nearest its bus (via_reach). Every port and D1 carries a label in the top cell (VDD, RFIN, VCAS, OUTS and D1 on metal 2, VSS and IREP on metal 1).

![cg_stage layout](layout_cg_stage.png)

The picture comes from `$PYTHON_EXE layout/plot_cg_stage.py build/gds/cg_stage.gds doc/layout_cg_stage.png`.

### Extracted capacitances

From `signoff extract signoff/cg_stage.toml cg_stage` (build/extracted/cg_stage.spice), wiring capacitance only. Junction areas come with the devices. The first pass stands in brackets.

| Net | Total (fF) | To D1 | To RFIN | To OUTS | To VG | To VCAS | To VSS |
|---|---|---|---|---|---|---|---|
| RFIN | 35.9 (86.3) | 24.4 (63.3) | | 0.05 (0.1) | 9.3 (14.9) | 0.0 (0.0) | 2.1 (8.0) |
| D1 | 78.4 (158.9) | | 24.4 (63.3) | 24.4 (63.1) | 13.7 (14.8) | 14.0 (15.2) | 1.2 (1.8) |
| OUTS | 41.3 (82.4) | 24.4 (63.1) | 0.05 (0.1) | | 0.2 (0.3) | 8.8 (9.6) | 7.7 (9.3) |

What is left is mostly inside the generator's cells.

- A test draw of the nfet generator alone (8 fingers, same parameters, Magic's ext2spice with cthresh 0) gave 0.70 fF between neighbouring source and drain columns with full metal 1, 0.34 fF with the staggered 45 % cover and 0.28 fF with no metal 1 at all. With 64 fingers that is 45, 22 and 18 fF. The 24.4 fF of RFIN to D1 and of D1 to OUTS is within 3 fF of the staggered figure.
- D1 to VG and to VCAS is about 4 fF each from the gates next to the D1 columns (0.06 to 0.07 fF a finger in the test draw). We take the rest to be the straps and the bar over the gate bars. Both are AC grounds.
- Of OUTS to VSS, 6.7 fF sits at the load (the same extraction with RL cut off gave 1.05 fF). Narrowing the dummy strips' metal 1 to 0.8 um took off only 0.15 fF, so we kept it. Shortening the vias to 0.6 um took off 0.6 fF from D1's couplings, and we kept 1.0 um.
- Local interconnect now carries each column's current over about half its length. By hand, at 12.8 ohm per square, this adds about 0.6 ohm in series with each of RFIN, D1 and OUTS per device. The extraction is capacitance only, so no simulation sees it.

### S11 on the extracted cell

`signoff run signoff/cg_stage.toml` (whole, 14 s wall) ended SIGNOFF PASS: no DRC error from KLayout or Magic, LVS matched, the layout fault was caught, and the s11 row was met at every corner. The macro's ac bench ran with cg_stage extracted and bias_gen, the follower, the mixer port and the coil from their schematic netlists. The first-pass column comes from the first-pass GDS under today's main, `signoff sim signoff/cg_stage.toml ac --corner tt,ss_cold,ss_hot,ff_hot --samples 0`.

| Corner | S11, first pass (dB) | S11, second pass (dB) | Gain, first pass (dB) | Gain, second pass (dB) |
|---|---|---|---|---|
| tt | -19.16 | -18.83 | 15.69 | 15.72 |
| ss_cold | -14.35 | -14.19 | 16.35 | 16.38 |
| ss_hot | -23.58 | -23.06 | 15.39 | 15.43 |
| ff_hot | -29.80 | -28.56 | 14.95 | 14.99 |

With less capacitance on RFIN the match moved slightly off its centre, by at most 1.2 dB, and every corner keeps at least 5 dB of margin on the -9 dB row.

### Macro figures on the extracted cell

`signoff sim signoff/plait.toml twotone noise --corner tt --samples 0` and then `signoff sim signoff/plait.toml noise twotone --corner ss_hot --samples 0`, at code 4 with cg_stage extracted (1 min 45 s and 1 min 39 s). The first pass comes from main's whole `signoff run signoff/plait.toml`.

| Figure | Corner | First pass | Second pass | Target |
|---|---|---|---|---|
| Macro IIP3 (dBm) | tt | -0.18 | 0.04 | at least 0 |
| Macro IIP3 (dBm) | ss_hot | | -3.13 | |
| Stage IIP3 at OUTS (dBm) | tt | 1.44 | 1.81 | |
| Stage IIP3 at OUTS (dBm) | ss_hot | -0.71 | -0.39 | |
| Gain (dB), two-tone | tt | 15.69 | 15.71 | 16.1 on the schematic |
| NF (dB) | ss_hot | 5.07 | 5.05 | 5.3 extracted |
| NF (dB) | tt | | 4.12 | |

The same runs gave I1 1.323 mA at tt and 1.295 mA at ss_hot, and the least VDS of M2 0.63 V at tt and 0.31 V at ss_hot.

The gain is still 0.42 dB under the schematic's 16.14 dB (`signoff sim signoff/plait.toml ac --corner tt --samples 0 --schematic`). Copies of the tt ac run folder of `signoff run signoff/cg_stage.toml`, run with plain ngspice and capacitors taken out of the extracted netlist, split it.

- All wiring capacitors out gave 15.97 dB, so the wiring costs 0.25 dB and the extracted devices 0.17 dB. The devices are 64 single fingers with 0.39 um diffusion columns from the 0.54 um pitch, where the schematic has one device with nf 64 and 0.29 um. We did not split the device part further.
- OUTS is the sensitive node, at about 0.013 dB a fF. Taking out OUTS to VCAS (8.8 fF) gave 15.84 dB and OUTS to VSS (7.7 fF) 15.82 dB. Taking out RFIN to D1 or D1 to OUTS alone moved the gain by less than 0.02 dB.

### Layout fault

tests/faults/last_column_unvia.patch stops the script's loop over the contact columns one column short, so the last finger of M1, M2, M3 and M4 loses its outer via. It is listed as a [[fault]] of signoff/cg_stage.toml, and lvs catches it in `signoff run signoff/cg_stage.toml`.

### Not run

- The other corners (ss_cold, ff_hot) of twotone and noise on the second pass, here. The whole run below covers them.
- Antenna and density rules (signoff runs neither on this cell).
- A second layout at 96 or 128 fingers was drawn once in the first pass with the sizes at the top of the script (128 and 8 fingers, schematic changed to match and then restored): DRC and LVS passed, and no simulation was run on it.

## Crossings and trim extremes

Run outside CI's whole run, on f9b68b4 with the second pass of cg_stage extracted (first on 22fbed5, before VCAS followed the trim). The crossings are corners of signoff/crossings.toml, whose rows of s11, gain, nf and function at the specification's limits also run in CI.

- `signoff sim signoff/crossings.toml ac noise function --samples 0 -j 3 --out build/crossings`
- `signoff sim signoff/crossings.toml operating --schematic --samples 0 -j 3 --out build/crossings_op` for the operating points

| Crossing | S11 (dB) | Gain, ac (dB) | NF (dB) | Gain, function (dB) | M1 VDS, VDSAT (V) | M2 VDS, VDSAT (V) | M6 VDS, VDSAT (V) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C, low R and C | -23.3 | 14.51 | 5.26 | 14.51 | 0.261, 0.086 | 0.729, 0.080 | 0.472, 0.274 |
| ff, 1.62 V, 85 C, low R and C | -32.7 | 14.22 | 5.12 | 14.21 | 0.269, 0.084 | 0.701, 0.070 | 0.507, 0.268 |
| ff, 1.98 V, -40 C, high R and C | -14.5 | 17.31 | 2.68 | 17.33 | 0.339, 0.048 | 0.821, 0.042 | 0.682, 0.185 |
| Limit | at most -9 | at least 10 | at most 5.5 | at least 10 | | | |

Every crossing meets its rows, and every device named keeps at least 0.17 V above its VDSAT at the operating point. The slow crossing with low R is the noisiest case of the macro, 0.21 dB above ss_hot (5.05 dB), since the lower RL drops the stage's gain and the follower's noise counts more.

The trim extremes at ss_cold and ss_hot, on f9b68b4 (first on 22fbed5):

- `signoff sim signoff/plait.toml ac noise function twotone --corner ss_cold,ss_hot --at trim_code=0,7 --samples 0 -j 3 --out build/extremes`
- `signoff sim signoff/plait.toml operating --corner ss_cold,ss_hot --at trim_code=0,7 --schematic --samples 0 -j 3 --out build/extremes_op` for VDSAT

| Corner, code | I1 (mA) | S11 (dB) | Gain, ac (dB) | NF (dB) | Gain, function (dB) | Macro IIP3 (dBm) | Stage IIP3 (dBm) | M2 least VDS, VDSAT (V) | RFOUT least, M6 VDSAT (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 0 | 0.938 | -23.0 | 15.53 | 3.67 | 15.44 | -2.76 | 1.49 | 0.595, 0.050 | 0.418, 0.188 |
| ss_cold, 7 | 1.531 | -11.7 | 16.72 | 2.90 | 16.85 | -3.38 | -2.18 | 0.216, 0.063 | 0.405, 0.188 |
| ss_hot, 0 | 0.945 | -23.3 | 14.34 | 5.85 | 14.24 | -1.54 | 4.21 | 0.550, 0.075 | 0.449, 0.274 |
| ss_hot, 7 | 1.551 | -16.8 | 15.80 | 4.66 | 15.83 | -7.23 | -6.63 | 0.149, 0.092 | 0.437, 0.274 |

- M2 keeps 57 mV above its VDSAT at the trough at ss_hot and code 7 (72 mV on 22fbed5, before VCAS followed the trim), and 153 mV at ss_cold, against the 50 mV that bounds the trim step. M6 keeps at least 0.16 V.
- NF at ss_hot and code 0 is 5.85 dB, over the 5.5 dB limit that the specification sets at code 4. The lowest codes buy linearity with noise at the hot corner. This stays in signoff/pending with its figure.
- S11 at ss_cold and code 7 is -11.7 dB, the closest to its limit, since g1 of 36 mS there overshoots the 20 mS match.

## Whole run on the extracted core

`signoff run signoff/plait.toml -j 8` on 350ba4a (2026-12-25, 9 min 46 s wall on 8 cores), with the second pass of cg_stage extracted, at code 4.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Macro IIP3 (dBm) | 0.04 | -2.69 | -3.13 | -0.26 |
| Stage IIP3 at OUTS (dBm) | 1.81 | -0.11 | -0.39 | 2.09 |
| Follower's share, stage minus macro (dB) | 1.77 | 2.58 | 2.74 | 2.35 |
| NF (dB) | 4.12 | 3.15 | 5.05 | 4.94 |
| Gain, ac (dB) | 15.72 | 16.38 | 15.43 | 14.99 |
| S11 (dB) | -18.8 | -14.2 | -23.1 | -28.6 |
| mu | 1.82 | 1.79 | 1.86 | 1.81 |
| I1 (mA) | 1.323 | 1.281 | 1.295 | 1.417 |
| Least VDS of M2 (V) | 0.63 | 0.37 | 0.31 | 0.88 |
| Mean VDS of M1 (V) | 0.30 | 0.31 | 0.33 | 0.29 |
| RFOUT mean, least (V) | 0.58, 0.45 | 0.55, 0.41 | 0.56, 0.44 | 0.54, 0.43 |

- Every row of the specification that is built is met. NF at ss_hot (5.05 dB) is the closest, 0.45 dB inside its limit, and it meets our extracted target of 5.3 dB. The macro's IIP3 meets our target of 0 dBm at tt by 0.04 dB.
- The supply current is 6.63 mA at tt.
- Mismatch: 30 of 30 samples at ss_cold pass. The spread of I1 over those samples, sigma over mean from the coil's DC drop, is 0.056, over the stretch row of 0.05. Both the replica (4 fingers against 64) and the mirror legs of bias_gen add to it, and we did not split the spread between them. A larger replica costs current in bias_gen, and we left it as it is.
- The follower's share misses our target of 1.5 dB at every corner (see the design failures below).

## Verilog-A model

The model (model/plait_cg.va, model/plait_follower.va) takes every coefficient from DC sweeps and every linear part from AC runs of the transistors at the same corner, with cg_stage extracted. The `model` bench (plait/model.py) runs them, writes the parameters into its run folder and runs the same two-tone on the model. No parameter is fitted to the compared IIP3. A clip of M1's AC current is fitted to the transistors' single-tone compression at -13 dBm and sets P1dB only. It keeps every term up to the third order as fitted, gives a fifth order of -p^5/(5 clip^4) for M1's AC current p, and keeps the current monotonic in v.

- M1 draws a cubic in v = -v(RFIN) and its drain voltage, and M2 passes a cubic in its gate-source and drain-source voltage. Both come from one DC sweep of RFIN and OUTS, with VG and VCAS from the bias (benches/sweep_stage.sp).
- The follower M5 is a cubic in its gate-source voltage and the level of RFOUT, from a DC sweep of its gate and RFOUT (benches/sweep_m5.sp). It drives the real mixer_port.
- The follower's gate network (gate-source capacitance, gate capacitance, bias conductance) solves the gate's KCL at 5 and 915 MHz, with Cc from a copy of the kit's MIM. RL and the pole at OUTS, D1's capacitance and RFIN's capacitance come from the AC run at 915 MHz.
- The nonlinear terms see voltages through a tanh limit of 0.25 V. This leaves every term up to the third order as fitted and gives the DC solution one root. Without it, the follower's cubic put RFOUT at 0.86 V or -0.62 V in some decks.

### Results

From `signoff sim signoff/plait.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on 791548d. IIP3 in dBm at RFOUT (macro) and OUTS (stage), two tones of -30 dBm each.

| Corner | Transistors, macro | Model, macro | Error (dB) | Transistors, stage | Model, stage | Gain, transistors / model (dB) | NF, transistors / model (dB) | P1dB, model (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.04 | 0.01 | 0.04 | 1.81 | 1.15 | 15.71 / 15.65 | 4.12 / 4.09 | -11.6 |
| ss_cold | -2.69 | -2.51 | 0.17 | -0.11 | -0.51 | 16.39 / 16.35 | 3.15 / 3.13 | -13.7 |
| ss_hot | -3.13 | -2.74 | 0.38 | -0.39 | -0.47 | 15.42 / 15.41 | 5.05 / 5.00 | -14.3 |
| ff_hot | -0.26 | -0.25 | 0.02 | 2.09 | 0.93 | 14.97 / 14.89 | 4.94 / 4.91 | -11.8 |

The model_iip3 row (at most 1.5 dB) is met at every corner, worst 0.38 dB at ss_hot. Gain and NF agree within 0.1 dB, and the p1db stretch row is met at every corner. The model's stage alone reads up to 1.16 dB under the transistors' stage (ff_hot), so the stage and the follower's errors partly cancel at RFOUT. The stage is not a row.

### Compared run on the delivered parameters (R23)

The results above, and every model figure of CI up to 480e8ca, compared a two-tone run that the bench made before it fitted the clip, with clip_current at 1 A, while the parameter file it left held the fitted clip. The bench now takes its small-signal gain for the clip search from that unclipped run (model_twotone_unclipped) and runs the compared two-tone after the clip is fitted, on the parameter file it delivers (d6cafbc).

`signoff sim signoff/plait.toml model --corner tt --samples 0 --schematic --out build/model` on d6cafbc, every block from its schematic since the drawn core has no GAIN pin yet (1 min 40 s):

| Run at tt | Transistors, macro (dBm) | Model, macro (dBm) | Error (dB) | Model, stage (dBm) | Clip (mA) |
|---|---|---|---|---|---|
| before the clip (model_twotone_unclipped) | 0.15 | -0.35 | 0.51 | 0.61 | 1000 |
| compared, final parameters | 0.15 | -0.54 | 0.70 | 0.40 | 1.90 |

The row model_iip3 (at most 1.5 dB) is met with 0.70 dB. The clip's fifth order takes 0.19 dB off the model's IIP3 at -30 dBm per tone. The transistors' stage read 2.02 dBm. The other corners and the extracted core wait for the final CI run.

### Five attempts at the model's IIP3

| Attempt | What changed | Error tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| 1 | M1 as g1 to g3 from the DC sweep of its source (D1 free, OUTS held), M2 as a cubic in its gate-source voltage, M5 as a cubic in its gate-source voltage with a linear RFOUT term, the gate bias resistor at 50 kohm | 1.62 | not run | not run | not run | the model bench at tt on 86152e4, which stopped at the fifth-order search; IIP3 read from its run folder |
| 2 | M5 as a cubic in its gate-source voltage and RFOUT, gate network at 5 and 915 MHz, soft limits | 1.62 | 4.18 | 4.68 | 2.95 | the model bench at four corners on a working tree between ea134b4 and ab327b3 |
| 3 | M1 as a cubic in its gate-source and drain voltage, M2 in its gate-source, drain-source and source voltage from a three-way DC sweep (RFIN, VCAS, OUTS with VG held), VG, VCAS and the follower's gate as nodes with capacitances and a conductance solved at 5 and 915 MHz | 3.33 | not run | not run | not run | design run at tt with scripts outside the repository |
| 4 | M1 and M2 from the sweep of RFIN and OUTS | 1.83 | 1.88 | 2.60 | 1.23 | the model bench on ab327b3 |
| 5 | the charge at OUTS against OUTS, from AC runs at five held levels of OUTS (kept, results above) | 0.04 | 0.17 | 0.38 | 0.02 | the model bench on 791548d |

In attempts 1 to 4 the model's stage read more linear than the transistors'. What we ran to find the missing term:

- The follower alone agrees. Driven from an ideal source at OUTS with 70 mV per tone at tt, the transistor follower gave -72.5 dBc of IM3 and attempt 3's follower -71.6 dBc (design run with the run's start-up file).
- The bias nodes are not it. At ss_hot, 1 uF from VCAS to VSS in the transistors moved the stage from -0.39 to -0.54 dBm, 1 uF on VG to -0.51 dBm, and both to -0.65 dBm (copies of the model bench's twotone run, with its start-up file).
- The junctions are a small part. Without the drain and source areas of M1 the transistor stage at tt read 2.12 dBm, without those of M2 2.48 dBm, against 1.81 dBm (plain ngspice without the start-up file, so these are rough).
- RFIN's capacitance moves from 0.393 to 0.416 pF over +-40 mV of source voltage at tt, which as a second-order current at 2w is under 1 % of g2. RL (res_high_po) is linear to 1e-4 from 0.5 to 0.9 V.
- The stage's IM3 is third order at -30 dBm. At ss_hot, -40 dBm per tone gives a stage IIP3 of 0.01 dBm against -0.39 dBm (`signoff sim signoff/plait.toml twotone --corner ss_hot --at tone_amplitude=6.3246m --at window_start=600n`), so a cubic model should hold.
- The cascode sets the stage's IM3 at code 4. With M2 ideal (D1 held) the model's stage reads 8.8 dBm at tt, since M1 sits near its own null there.
- At 85 and 90 MHz the gap stays (tt, design runs with the start-up file): the transistor stage gave -76.1 and -70.0 dBc of IM3, attempt 3 -82.7 and -72.6 dBc.
- The isolated pair places the missing part at OUTS. M1 and M2 alone at tt (`make cascode`, section "The term the calculator leaves out" below) agree within 0.45 dB with DC polynomial surfaces of both devices in a linear network while OUTS is held, and read 3.3 dB more linear than the transient at 1.24 mA when OUTS swings on 549 ohm. Without M2's drain junction the gap falls to 2.4 dB.

The missing term grew with frequency and needed OUTS to swing. It was charge at OUTS that moves with OUTS, the drain junction and gate-drain charge of M2 with VCAS near OUTS. The stage's AC current into OUTS at five held levels of OUTS (100 mV either side, RFIN at AC ground, in benches/sweep_stage.sp) gives its capacitance against OUTS, 350 fF at tt falling by 48 fF/V and 375 fF at ss_hot falling by 71 fF/V (the model bench on 791548d). The model takes its slope and curvature as a charge at OUTS (attempt 5), and the error fell to 0.38 dB or less at every corner.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| NF 5.98 dB at ss_hot and 5.83 dB at ff_hot (first sizing, M1 240 um at 0.91 mA, whole `signoff run signoff/plait.toml` on that sizing) | M1 at its null has g1 near 17 mS and carries 64 % of the added noise, and all added noise grows by T/290 at 85 C | M1 320 um at 1.19 mA, g1 of 24.3 mS at tt, NF 5.27 dB at ss_hot |
| NF 5.48 dB at ss_hot and stage IIP3 -8.1 dBm at ss_hot (second sizing, M1 280 um, RL 660 ohm, `signoff sim` of noise and twotone at ss_hot on that sizing) | the larger RL drops OUTS to 0.86 V at 1.62 V and the stage compresses | RL kept at 550 ohm, third sizing above |
| ngspice stops with "Dsub is negative" for an nfet_01v8 of 2 fingers of 2 um at L=1 | a hole in the kit's model bins | mirror units are 4 fingers of 2 um at L=2 |
| Devices of 1 or 2 fingers carried 10 to 16 % less current per finger than devices of 4 or more at the same finger width | the kit's models bin 1 and 2 fingers apart from wider devices | every matched device has 4 fingers or a multiple of 4 |
| Replica and mirror currents 10 % low at ss_hot, and the trim cascodes in triode (drain at 0.27 V) | the pfet mirror diodes of 16 um at L=2 needed 1.5 V of gate drive for 75 uA | pfets of 64 um at L=1, diodes now 0.9 V below VDD |
| Two-tone IM3 moved by 30 % with the start of the window | the closing sample that linearize writes counts the DC level once more and leaks into the 905 MHz bin | the measurement drops that sample and removes the mean |
| The noise bench wrote one frequency point | a run with a noise summary leaves the summary plot current | the spectrum run comes first and the summary run second |
| The ac bench found no point at 915 MHz | 14 points from 863 to 928 MHz step 5 MHz from 863 | 66 points, a 1 MHz grid |
| Macro IIP3 2.6 to 3.6 dB under the stage's at code 4 with the follower at 4.9 mA, against a target of 1.5 dB (`signoff sim signoff/plait.toml twotone --corner tt,ss_cold,ss_hot,ff_hot --samples 0`) | the follower's remaining IM3 comes mostly from the sink's drain and barely falls with current (1.4 times the current left the gap at tt at 2.55 dB) | not fixed. RFOUT raised to 0.58 V for M6's VDS, the rest is open |
| NF 5.19 dB at ss_hot and 5.11 dB at ff_hot against the target of 5.0 dB (`signoff sim signoff/plait.toml noise --corner tt,ss_cold,ss_hot,ff_hot --samples 0`) | M1 carries two thirds of the added noise, and lowering VCAS raised its part (0.04 dB at ss_hot, 0.16 dB at ff_hot) | follower's part cut from 12 % to 8 %, the rest is left to M1's width |
| M2 kept 0.17 V at ss_hot and 0.23 V at ss_cold at the two-tone trough, under the cascode_headroom row of 0.25 V (twotone at ss_hot and ss_cold on 86eafa3) | VCAS left 0.53 V on M1 | RCR from 40 to 24 um, M1 0.34 V and M2 0.36 V at ss_hot |
| RFOUT 0.431 V at ff_hot, under 0.45 V (twotone at ff_hot on 86eafa3) | RFR put RFOUT at 0.46 V at tt with no margin for the low-R corner | RFR 26.5 um, RFOUT 0.54 to 0.58 V over the corners |
| A plain `ngspice -b run.sp` of a signoff run folder gave -2.21 dBm where signoff gave -3.23 dBm (twotone at tt) | signoff's start-up file sets ngbehavior=hsa, which a plain ngspice does not read | set SPICE_USERINIT_DIR to the folder of the .spiceinit that signoff writes (build/signoff/NAME/spice) |
| Gate contacts of M1 at one end only, alternating top and bottom (a test draw with sky130::sky130_fd_pr__nfet_01v8_draw, nf 4, L 0.15, topc 1 botc 1 gave 4 poly contacts, not 8) | below L 0.26 um (its min_allc) the generator alternates the contacts, since two 0.33 um poly pads do not fit the 0.48 um gate pitch | min_allc 0 and min_effl 0.25 in layout/cg_stage.tcl stretch the pitch to 0.54 um, and M1 has 128 poly contacts |
| Stage IIP3 near the null scattered over 2.5 dB with the window and with reltol (copies of the tt twotone run at code 0 on the first cut, plain ngspice) | linearize interpolates linearly between time points up to 10 ps apart and errs by about 30 uV, more than the IM3 at OUTS near the null | the deck writes its own time points at steps of at most 5 ps and the measurement resamples them by cubic interpolation, within 0.03 dB of 2 ps runs |
| Stage IIP3 at code 0 read 0.46 dB high at ss_cold and 0.61 dB at ss_hot in the 50 to 250 ns window against 1050 to 1250 ns (copies of the sweep's twotone runs) | the follower's coupling and the bias filters settle over about 300 ns at the high-R corners | window from 300 to 500 ns, within 0.03 dB of the late window at every corner |
| NF at ss_hot at code 4 of 5.09 and 5.39 dB, and gain 1.2 and 2.4 dB under 320 um, with M1 and M2 at 480 and 640 um (width trial, `signoff sim` of twotone at tt and noise at ss_hot) | the wider M2 loads D1 and OUTS, and the wider M1's peak flattens | M1 and M2 kept at 320 um |
| NF 5.19 dB at ss_hot at code 4 (1.21 mA) after the follower repairs (row above) | M1 carries two thirds of the added noise | code 4 at 1.32 mA (base leg of 10 units, 16 to 17 pfet mirror), NF 4.99 dB at ss_hot |
| The model bench failed at its fifth-order search (model bench at tt on 86152e4) | the secant stepped g5 to -577 and the model's RFOUT ran to -36 V, since the tanh-free fifth order outgrew the bias current | the fifth order sees v through its own 0.1 V limit, its level is -13 dBm where the transistors compress 0.4 dB, and the search brackets and halves |
| The model's RFOUT swung from -2.6 to 1.6 V with no period of the tone from -16 dBm at ss_cold and at -13 dBm at ss_hot (`make compression` on 498d22a) | the fifth order g5 v^5 through its 0.1 V limit gave M1 a negative slope near v = -0.05 V, since its largest slope, 0.74 abs(g5) 0.1^4, was 0.12 S against g1 of 32 mS, and the port and the coil oscillated on it | M1's AC current passes a tanh clip whose argument carries p^3/(3 clip^2), so the third order stays as fitted and the current stays monotonic. The clip came to 1.53 mA at ss_cold, and every level was periodic (a `signoff sim` of the compression bench at ss_cold and ss_hot on the working tree that became 98c18ea) |
| The model's follower put RFOUT at 0.86 V or -0.62 V in some decks (design runs) | the cubic in the follower's gate-source voltage has more roots far from the operating point | the nonlinear terms see their voltages through a 0.25 V tanh limit |
| The model read 4.18 to 4.68 dB too linear at the ss corners (attempt 2 above) | M2 took no part of OUTS, and at ss the cascode's drain-source voltage is smallest | M1 and M2 from a sweep of RFIN and OUTS (attempt 4), 1.88 and 2.60 dB |
| The model read 1.23 to 2.60 dB more linear than the transistors and missed model_iip3 at three corners (attempt 4, the model bench on ab327b3) | the capacitance at OUTS falls with OUTS (M2's drain junction and gate-drain charge), and its charge current carries IM3 that no DC sweep and no linear capacitance holds | the charge at OUTS against OUTS from AC runs at five held levels (attempt 5), error 0.38 dB or less |
| The model bench compared a model that was not the one delivered: its two-tone ran with clip_current at 1 A, and the parameter file it left held the fitted clip (the design review's reading, R23) | the compared run came before the clip search in plait/model.py | the compared two-tone runs after the clip search on the final parameters, 0.70 dB from the transistors at tt on the schematic (model bench on d6cafbc) |
| Parameters of the model's OUTS level took the follower's RFOUT level (a design run of attempt 4 at ss_hot) | the two parameter sets shared the name output_voltage and the later one won | the stage's is outs_voltage, and the bench fails when a name is in both sets |
| The stage's IIP3 peak lies below code 0 at every corner (`make sweep`) | code 4 held at 1.32 mA for NF and code 7 held by M2's headroom at ss_hot leave at most 0.088 mA a code, so code 0 is 0.97 mA against a peak at 0.72 to 0.88 mA | not fixed, listed in signoff/pending |
| The sweet-spot sweep failed its own bound of 30 mV: M1's VDS moved 30.3 to 37.2 mV from code 4 at code 0 with IREF of 104 uA (`make sweetspot` on 498d22a) | VCAS came from the fixed leg of bias_gen alone, so it held while M2's gate-source voltage fell with the code. M1's VDS rose 23.5 mV from code 4 to code 0 at tt, and 104 uA raised VCAS by 15 mV (`signoff sim signoff/plait.toml operating --schematic --corner tt,ss_cold,ss_hot,ff_hot --at trim_code=0,4,7 --at iref=96u,100u,104u --samples 0` on b5f8fdf) | MQ4 mirrors the trimmed leg into the VCAS replica beside MQ1 (5.2 of its 24 uA at code 4), and RCR went from 24 to 25.4 um to hold VCAS at code 4 within 0.3 mV at the four corners (the same command on the working tree that became fc38050). M1's VDS moves at most 14.3 mV (`make sweetspot` on fc38050). It costs M2 15 mV at code 7, 57 mV above VDSAT at ss_hot against 72 mV before, and at code 0, where M1 no longer gains VDS, the stage's IIP3 moves by -0.10 to +0.07 dB over the corners (`make sweep` on fc38050 against 22fbed5) |
| The trim sweep's I1 read 2 % low (plait/sweep.py on 86eafa3) | it took v(rfin) over the coil's 1 ohm alone, and the port and the coil's loss carry the rest | the sweep uses the measurement's source current |
| NF 5.05 dB at ss_hot at code 4 with the drawn gate resistance of M1 (R15 run above) | the kit's models carry no gate resistance, and 2.6 ohm at ss_hot adds 0.06 dB | not fixed. The layout contacts every gate finger at both ends, and NF stays inside the 5.5 dB limit |
| NF 5.07 dB at ss_hot, macro IIP3 -0.18 dBm at tt and gain 15.69 dB at tt with the first-pass layout (main's whole `signoff run signoff/plait.toml`), and 63 fF from D1 to each of RFIN and OUTS (`signoff extract signoff/cg_stage.toml cg_stage`) | the D1 plate lay over the upper halves of M1's source columns and the lower halves of M2's drain columns, RFIN's 34.9 um lead crossed M1's gate bar, and the generator's metal 1 ran the full length of every column next to the other net's | second pass: metal 1 on the via half of each column, D1 as straps between the rows, RFIN and OUTS buses on the outer row edges with narrow leads. 24 fF each, NF 5.05 dB, macro IIP3 0.04 dBm |
| The slope block gave the bench's floor as -177 to -188 dBc while the -50 dBm level read -92 dBc at RFOUT against about -100 dBc from the slope of 3 (`make slope` on ea134b4) | plait/slope.py took the floor from v(src), which holds only the resampling and the window | `make slope` adds -60 and -70 dBm per tone, and the block shows the floor there, marks a level whose IM3 slope to the level above is not 3 within 0.1 as reading the floor, and takes the small-signal IIP3 from the lowest level that keeps slope 3 |
| Macro IIP3 at -50 dBm per tone read -3.96 dBm at tt against -0.18 dBm at -40 dBm (`make slope` on ea134b4) | the simulator's floor. Copies of the 700 ns run folders, run with plain ngspice at reltol 1e-6 and steps of at most 2.5 ps, moved IM3 at RFOUT by under 0.01 dB at -40 dBm, 1.1 dB at -50 dBm and 5.3 dB at -70 dBm | not fixed. The slope block takes -40 dBm as the small-signal figure and shows -50 dBm as reading the floor |

## Sweet spot against the calculator

The calculator (plait/volterra.py) takes g1 to g3 of M1 against its current from the source sweep of M1 at each corner, with the coil, the port and the node at w, 2w and w1 - w2, and returns the current of the highest interior peak of IIP3. `make sweep` steps the trim code at three values of IREF and reads the stage's IIP3 at OUTS at -30 and -40 dBm per tone. The figure shows both per corner, with the calculator's null and the swept peak dotted. The run was `make sweetspot` on fc38050 (106 min wall with JOBS=5, beside other runs on the three cores left), whose sweep `make sweep` now runs.

![Stage IIP3 against I1 at the four corners, swept and from the calculator](sweet_spot.png)

<!-- sweetspot:begin -->
From `make sweep` on 1b08f79, cg_stage extracted.

| Corner | Predicted null (mA) | Code nearest | Swept peak -40 dBm (mA) | Code nearest | Difference | Swept peak -30 dBm (mA) | IM3 slope at the peak |
|---|---|---|---|---|---|---|---|
| tt | 1.774 | 7 | at or below 0.921 | 0 | at least +92.7 % | at or below 0.936 | 2.87 |
| ss_cold | 1.243 | 4 | 0.952 | 0 | +30.6 % | at or below 0.916 | 3.00 |
| ss_hot | 1.673 | 7 | 0.963 | 0 | +73.7 % | 0.974 | 2.99 |
| ff_hot | 1.938 | 7 | at or below 0.991 | 0 | at least +95.6 % | 1.058 | 3.07 |

- tt: the -40 dBm peak lies at or below the sweep's end, 0.921 mA.
- ff_hot: the -40 dBm peak lies at or below the sweep's end, 0.991 mA.
<!-- sweetspot:end -->

### The term the calculator leaves out

The calculator holds M1 alone, a polynomial in its source voltage with the port, the coil and the node capacitance. Where its null and the swept peak differ by more than 10 % (table above), the term it leaves out is the cascode. We showed it with the twotone_cascode bench, M1 and M2 from kit devices at tt with ideal gate biases, swept over VG (`make cascode`, block below, which it writes into these notes). At each point it gives the one-node calculator, a cascode calculator and the transient. The cascode calculator adds M1's dependence on D1 and M2 as polynomial surfaces in D1 and OUTS (DC sweeps of 40 mV a side), and solves the pair's node impedance matrices at w, 2w and w1 - w2 from the same deck (plait/volterra.py, network_iip3_dbm).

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

- The stage's IIP3 rises toward code 0 at every corner. At -40 dBm its peak lies at code 0 at ss_cold and ss_hot (0.952 and 0.963 mA) and at or below the sweep's lowest current at tt and ff_hot (0.921 and 0.991 mA). The -30 and -40 dBm sweeps agree on code 0, and the IM3 slope there is 2.87 to 3.07.
- The calculator puts the null at 1.24 to 1.94 mA, 31 to 96 % above the swept peak. Its IIP3 against current is a broad plateau (doc/sweet_spot.png), so the null's place is loosely set.
- The sweep's own check passes, and every point is in the peaks. M1's mean VDS stays within 16 mV of code 4 (ss_cold, code 0 at 96 uA) and RFOUT within 17 mV (tt, code 0 at 104 uA), against 30 mV, by the three-decimal table of build/sweep/points.md.
- The first run, on 498d22a (113 min wall with JOBS=4), failed that check. M1's VDS moved 30.3 to 37.2 mV from code 4 at code 0 with 104 uA at every corner, and at code 1 with 104 uA at ss_hot. Its peaks and the calculator's nulls were the same as above within 0.1 %, since the lowest point of each sweep, code 0 at 96 uA, was in both. The fix is in bias_gen (design failures above).

### From the SiGe sweet spot to the MOS device

The common-base SiGe HBT has a bias at which the third-order nonlinear current of the device cancels against the second-order current that returns through the source. PLAIT keeps that cancellation with a common-gate nfet_01v8, and four things change on the way. Each is given below with the figure that shows it, from the Volterra calculator or from a run.

<!-- mos:begin -->
From `make mos` on 7da1d2b, cg_stage extracted. The calculator is plait/volterra.py, and M1's figures come from the sweep_m1 bench (source sweep of M1) and the ac bench, at tt and code 4.

An exponential device from a resistive 50 ohm port (the HBT case), by the calculator:

| beta | Sweet spot, calculator (mA) | VT / (Rs (2 - 1/beta)) (mA) | g1 (mS) | Input conductance (mS) | S11 (dB) |
|---|---|---|---|---|---|
| 5 | 0.2874 | 0.2874 | 11.11 | 13.33 | -14.0 |
| 100 | 0.2600 | 0.2599 | 10.05 | 10.15 | -9.7 |
| infinite | 0.2587 | 0.2586 | 10.00 | 10.00 | -9.5 |

M1 (320 um) at tt against the exponential device:

| Point | M1 | Exponential device or resistive port |
|---|---|---|
| I1 (mA) | 1.311 at code 4 | 0.259 at its sweet spot |
| I1/g1 (mV) | 50.0 | 32.9 for M1 at 0.81 uA, the low end of the sweep (VT is 25.9) |
| g1 g3 / g2^2 | 0.427 | 2/3, and 0.656 for M1 at 0.81 uA |
| g1 (mS), S11 at 915 MHz (dB) | 26.2, -18.8 from the ac bench | 10.0, -9.5 |
| 2/Y(w1 - w2) (ohm) | 2.20 + j3.42 | 43.07 + j0.00 with the port alone at 5 MHz |
| 1/Y(2w) (ohm) | 21.39 - j1.73 | |
| g1 g3 / g2^2 that the null needs at M1's g1 | 0.41 + j0.03 | 1.13 - j0.03 with the port alone at 5 MHz |
| Lowest I1 where M1's ratio meets the need (mA) | 1.336 (4.18 uA/um, g1 26.7 mS) | 0.346 (1.08 uA/um, g1 8.2 mS) with the port alone at 5 MHz |

- Gate current is zero. The base current of an HBT loads the port and enters the cancellation, so its sweet spot is VT / (Rs (2 - 1/beta)). That closed form holds for a linear control-terminal conductance, g1/beta, which is how the calculator takes the base current, and the calculator finds it within 1 nA at each beta above. A MOS has no gate current, so the term is 2, and an exponential device would sit at g1 = 1/(2 Rs) = 10.0 mS, 100 ohm against the 50 ohm port, for S11 of -9.5 dB.
- The drain current is exponential only in weak inversion. Seen from the source, an exponential device keeps I1/g1 constant and g1 g3 / g2^2 at 2/3. M1 comes near that only at the low end of its sweep. At code 4 I1/g1 is 1.52 times its weak-inversion value and g1 g3 / g2^2 has fallen to 0.43, so M1 runs in moderate inversion and its g2 and g3 are not an exponential's.
- The sweet spot becomes a current density set against the 50 ohm source. At code 4 g1 is 26.2 mS and S11 is -18.8 dB, so g1 near 20 mS holds the match. The null needs g1 g3 / g2^2 equal to (2/3) g1 (2/Y(w1 - w2) + 1/Y(2w)), which the port, the coil and the node set. M1's own ratio falls as its inversion rises, that is with I1 per um of width, and first meets the need at 1.34 mA (4.18 uA/um), 0.03 mA above code 4.
- The coil's reactance at the difference frequency enters the cancellation. At 5 MHz the 60 nH coil nearly shorts RFIN, so 2/Y(w1 - w2) is 2.20 + j3.42 ohm against 1/Y(2w) of 21.5 ohm, and the null needs 0.41 where the port alone at 5 MHz would need 1.13. Without the short M1 would meet the need only at 0.35 mA, where g1 of 8.2 mS alone would give S11 of -7.5 dB.

![I1/g1 and g1 g3 / g2^2 of M1 against I1 at tt](mos_points.png)
<!-- mos:end -->

- The calculator holds only M1's DC law, the source admittance and the node capacitance. The stage's own IIP3 peak in the two-tone bench lies below code 0 (datasheet, section Trim), and the start of this section compares the two.
- Above code 4 M1's ratio from the sweep ripples about the need up to about 1.8 mA (right of the plot), so the calculator's IIP3 has a broad top there rather than one sharp null.

## Follower bias headroom, matching and power-down in bias_gen

At 1.62 V and the slow corners the follower replica ran MQ2 out of saturation (R18), four mirror devices were single fingers against 17 to 100 (R21), and the macro had no power-down (R25). All three are repaired in bias_gen alone. cg_stage and the follower are unchanged. Figures in this section are on the schematic (`--schematic`, since the drawn cg_stage has no GAIN port yet) at code 4, from commit d0e11eb unless a line names another. "Before" is the same bench on the schematic of 03c2b69.

### Changes

| Device | Before | Now | Reason |
|---|---|---|---|
| MQ2 | 16 fingers of 4 um, L=1, gate on PF | 256 fingers of 2 um, L=2, gate on its own diode MQ5 | VDSAT at ss_hot from 0.167 to 0.098 V, and less output conductance near saturation |
| MQ5, MNV, MCV | | diode of 128 fingers of 2 um at L=2, fed 25 uA by a 4-unit nfet leg | reference of MQ2 alone |
| RFR | 26.5 um | 20.7 um | lower follower replica |
| RFV, MER | | 273 um from VDD to NFR through the switch MER | 7 % of NFR comes from VDD, which is lowest at the slow corners, so the res_high_po spread moves RFOUT less |
| MFR | 1 finger of 5 um | 4 fingers of 5 um | R21 |
| MCR, RCR | 1 finger of 5 um, 25.4 um | 4 fingers of 5 um, 30.8 um | R21, VCAS within 15 mV of before at the four corners |
| MBR, MQ3 | 1 finger of 5 um at 50 uA, 16 fingers of 4 um | 4 fingers of 5 um at 200 uA, 128 fingers of 2 um | R21, the sink keeps 4.8 mA |
| MP0, MP1, MQ4 | 17, 16 and 1 fingers of 4 um | 68, 64 and 4 fingers of 2 um | R21 with the same 17 to 16 ratio |
| MQ0, MQ1 | 16 and 6 fingers of 4 um | 32 and 12 fingers of 2 um | R21 |

Every matched device is now a multiple of 4 fingers of its group's finger width (2 um for the pfet and nfet mirrors, 5 um for the replicas of M2, M5 and M6). The supply current at tt rises from 6.63 to 6.78 mA (idle bench), mostly the 150 uA more in MBR.

### Pfet margins at 1.62 V

VSD minus VDSAT of every pfet of bias_gen from `signoff sim signoff/plait.toml operating --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2`. The switches MUT, MUF, MUV and MER are off or carry no current, so they have no margin to keep.

| Pfet | ss_cold before (V) | ss_cold now (V) | ss_hot before (V) | ss_hot now (V) |
|---|---|---|---|---|
| MP0 (diode) | 1.116 | 1.083 | 0.908 | 0.866 |
| MP1 | 0.660 | 0.699 | 0.683 | 0.733 |
| MQ0 (diode) | 1.107 | 1.087 | 0.894 | 0.872 |
| MQ1 | 0.338 | 0.322 | 0.337 | 0.338 |
| MQ2 | -0.018 (VSD 0.112, VDSAT 0.130) | 0.085 (VSD 0.158, VDSAT 0.074) | -0.036 (VSD 0.130, VDSAT 0.167) | 0.090 (VSD 0.189, VDSAT 0.098) |
| MQ3 | 0.596 | 0.592 | 0.573 | 0.572 |
| MQ4 | 0.306 | 0.333 | 0.298 | 0.351 |
| MQ5 (diode) | | 1.077 | | 0.844 |

Every pfet keeps at least 85 mV at both slow corners. VFG is 1.462 V at ss_cold and 1.431 V at ss_hot, 0.144 and 0.176 V under the old replica's own level (1.606 V at both, read at 1.98 V where MQ2 was out of its clamp), and 0.046 and 0.058 V under the clamped level at 1.62 V.

### RFOUT over the corners and the supply

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| RFOUT before (V) | 0.580 | 0.546 (clamped) | 0.561 (clamped) | 0.542 | 0.45 to 0.6 |
| RFOUT now (V) | 0.488 | 0.507 | 0.512 | 0.463 | 0.45 to 0.6 |
| RFOUT shift for +100 mV of VDD, now (mV) | 11.9 | 16.0 | 15.2 | 11.6 | at most 20 (rfout_supply_shift) |
| M6 VDS minus VDSAT, DC (V) | 0.253 | 0.317 | 0.235 | 0.191 | |

The shift comes from `signoff sim signoff/plait.toml supply --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2` (benches/supply.sp, both operating points in one run). Of the 16 mV at ss_cold about 7 mV is RFV's share of VDD, about 6 mV MQ2's current rising with its VSD, and about 3 mV M5's drain. R18 measured 56.5 mV.

- Lowering RFR alone cannot meet both ends. The old replica's NFR is 27 % higher at ss_hot than at ff_hot (res_high_po corner and +514 ppm/K), so an RFOUT that leaves MQ2 50 mV at ss_hot would put ff_hot near 0.37 V (estimate from the operating points with RFR scaled).
- The VDD share (RFV) is bounded by the supply row. With 10 % the shift at ss_cold read 20 mV (design run), and with 7 % and RFOUT 30 mV higher (RFR 22 um, MQ2 at 54 mV) 20.9 mV. The margin at the slow corners and the supply shift therefore trade against each other through MQ2's output conductance near saturation.

### Mirror ratios

From the same operating run. Nominal is the finger ratio.

| Ratio | Nominal | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| M6 over MBR | 25 | 24.34 | 24.38 | 24.41 | 24.24 |
| MP1 over MP0 | 0.941 | 0.941 | 0.932 | 0.938 | 0.948 |
| MQ4 over MP0 | 0.0588 | 0.0582 | 0.0571 | 0.0576 | 0.0591 |
| MQ1 over MQ0 | 0.375 | 0.371 | 0.365 | 0.368 | 0.376 |
| MQ3 over MQ0 | 4 | 3.98 | 3.95 | 3.97 | 4.01 |
| MQ2 over MQ5 | 2 | 1.98 | 1.94 | 1.95 | 1.99 |
| M1 over M3 (cg_stage) | 16 | 15.93 | 15.74 | 15.81 | 16.83 |

M6 runs 2.7 % under its finger ratio because its VDS (0.46 to 0.51 V) is below the diode's VGS (0.84 to 0.89 V). R21 measured 98.5 against 100 with the 1-finger MBR. I1 at code 4 is 1.311 mA at tt (1.308 before) and the follower 4.80 to 4.87 mA. At codes 0 and 7 M1's VDS stays within 3 mV of code 4 at every corner (operating bench with `--at trim_code=0,4,7`, design run), since MCR's 4 fingers track M2 better than one. The tighter tracking raises VCAS a little more at code 7, and M2's least VDS at the two-tone trough at ss_hot and code 7 reads 0.132 V against 0.134 V before, 40 and 42 mV above its VDSAT of 0.092 V (`signoff sim signoff/plait.toml twotone operating --corner ss_hot --at trim_code=7 --samples 0 --schematic` on both commits). The 57 mV of the trim law is the extracted core's figure.

### What the repair costs

From `signoff sim signoff/plait.toml ac noise idle stability twotone function --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic -j 2` on d0e11eb and on 03c2b69.

| Figure | tt before, now | ss_cold before, now | ss_hot before, now | ff_hot before, now |
|---|---|---|---|---|
| Macro IIP3 (dBm) | 0.15, -1.72 | -2.48, -1.96 | -3.20, -3.36 | -0.28, -4.35 |
| Stage IIP3 at OUTS (dBm) | 2.02, 1.39 | 0.10, -0.06 | -0.51, -0.65 | 2.25, 1.27 |
| RFOUT at the two-tone trough (V) | 0.446, 0.356 | 0.401, 0.363 | 0.430, 0.382 | 0.422, 0.345 |
| Gain, ac (dB) | 16.14, 16.11 | 16.89, 16.83 | 15.99, 15.90 | 15.30, 15.27 |
| NF (dB) | 4.105, 4.101 | 3.130, 3.126 | 4.993, 4.988 | 4.940, 4.943 |
| mu | 1.86, 1.81 | 1.83, 1.81 | 1.91, 1.88 | 1.85, 1.81 |

At the crossings of signoff/crossings.toml RFOUT reads 0.389 V (ss, 1.62 V, 85 C, low R and C), 0.418 V (ff, 1.62 V, 85 C, low R and C) and 0.598 V (ff, 1.98 V, -40 C, high R and C), with M6 0.113, 0.148 and 0.410 V above its VDSAT at DC and MQ2 at least 0.234 V above its own (`signoff sim signoff/crossings.toml operating --samples 0 --schematic -j 2`). The low-R crossings fall under 0.45 V, where M6 nears its VDSAT at the two-tone trough. Their rows still hold: `signoff sim signoff/crossings.toml ac noise function --samples 0 --schematic -j 2` gives S11 of at most -14.6 dB, gain of at least 14.47 dB and NF of at most 5.20 dB.

Every row still holds on the schematic, but the lower RFOUT costs the macro 1.9 dB of IIP3 at tt and 4.1 dB at ff_hot, where M6 keeps only 75 mV above its VDSAT at the trough. This is the follower effect of the section on the follower: M6's VDS sets most of the follower's IM3.

### Power-down on EN

With EN low the inverter MIP and MIN raises ENB. MEI, a pfet in its own well on the IREF pin, opens the IREF path ahead of RR, so the bench current stops and the pin rises to its source's compliance. MEN holds NB at VSS, MUT, MUF and MUV pull the pfet mirror gates to VDD, MDR, MDC and MDB pull IREP, VCAS and VBF to VSS, and MER and MEF open RFV and RFR. VG then falls through the gate filter, so M1, M2 and M6 have their gates at VSS. In the follower MEC, a pfet on EN, shorts Cc, so the follower's gate FG follows OUTS to VDD, VFG follows FG through RFG, and M5 lifts RFOUT to 0.25 to 0.38 V under VDD with no DC path. In normal operation MEI carries the 100 uA with its gate at VSS and puts the pin at 1.05 to 1.27 V (ff_hot to ss_cold), which leaves 0.35 V to an on-chip source at 1.62 V.

Sleep current, VDD and IREF together, and RFOUT's level from `signoff sim signoff/plait.toml mode sleep --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 8` on c7d1f8c (benches/sleep.sp, EN low from the start, IREF from a pfet mirror on its own supply, cg_stage merged c extraction):

| Corner | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Sleep current (uA) | 0.00014 | 0.00004 | 0.0018 | 0.0050 | 1 at tt, 5 at every corner, target 0.1 at tt |
| RFOUT with EN low (V) | 1.531 | 1.240 | 1.340 | 1.731 | |

The switches add no noise in band. Before MEC and MEF, NF at tt read 4.101 dB against 4.105 dB without any switch and 4.988 against 4.993 dB at ss_hot (noise bench on d0e11eb), and in the contributor list at tt (`python3 -m plait.contributors` on that run) every switch of bias_gen lay below 1e-4 of the added noise. MEC's drain and source cost 0.03 dB of gain at tt and 0.002 dB of NF on the core's rc extraction at ss_hot (`signoff sim signoff/cg_stage.toml noise ac --corner ss_hot,tt` on c7d1f8c against the same on ff16eb5).

### Mode bench

benches/mode.sp drives EN and GAIN itself and feeds IREF from the same pfet mirror. A 915 MHz tone at -30 dBm runs throughout. EN falls at 40 ns, rises at 440 ns, GAIN falls at 1340 ns and rises at 1940 ns, all with 1 ns edges, and the run stops at 2540 ns. plait/modes.py reads the gain in windows of 18 periods (19.7 ns) with each window's bias line taken off, the turn-off as the time to VDD plus IREF current under 10 uA, and every settling time at the end of the first window from which the gain stays within 0.5 dB of the segment's settled value. The settled value must agree over the last two windows within 0.1 dB, or the run fails. A figure is read up to its segment's length less two windows, so the bench reads turn-off up to 400 ns and turn-on up to 860 ns, and fails above that.

The deck also writes the terminals of cg_stage's devices, the follower's and bias_gen's devices on its outputs and their replicas, and plait/modes.py prints each block's largest gate-source or gate-drain voltage over the whole run, read to 10 mV. The project rows gate_voltage (cg_stage and the follower) and gate_voltage_bias (bias_gen) hold them to 1.98 V at every corner and crossing. A device with its gate at one rail and a terminal at the other reads the supply, which at 1.98 V is the limit itself (M2 in power-down, MS with GAIN low).

Figures at code 4 from the run above, and at codes 0 and 7 at ss_cold from `signoff sim signoff/plait.toml mode --corner ss_cold --at trim_code=0,7 --samples 0 -j 2` on c7d1f8c (design runs, R29):

| Run | Turn-off (ns) | Current 300 to 400 ns after EN falls (uA) | Turn-on (ns) | Gain before, after (dB) |
|---|---|---|---|---|
| tt, code 4 | 42 | 0.25 | 374 | 14.70, 14.70 |
| ss_cold, code 4 | 31 | 0.21 | 452 | 15.26, 15.29 |
| ss_hot, code 4 | 53 | 0.36 | 452 | 14.25, 14.25 |
| ff_hot, code 4 | 56 | 0.26 | 334 | 14.09, 14.08 |
| ss_cold, code 0 | 30 | 0.21 | 492 | 14.35, 14.33 |
| ss_cold, code 7 | 31 | 0.21 | 511 | 15.63, 15.67 |
| Limit | at most 1000 | | at most 1000 (tt), 2000 | |

Largest gate-source or gate-drain voltage (V) at code 4, before on ff16eb5 and now on c7d1f8c, from the same commands and `signoff sim signoff/crossings.toml mode --samples 0 -j 3`:

| Run | cg_stage and follower, before | cg_stage and follower, now | M5 alone, now | bias_gen, before and now |
|---|---|---|---|---|
| tt | 2.60 | 1.80 | 1.60 | 1.81 |
| ss_cold | 2.52 | 1.77 | 1.53 | 1.63 |
| ss_hot | 2.30 | 1.66 | 1.28 | 1.63 |
| ff_hot | 2.68 | 1.98 | 1.64 | 2.00 |
| ss, 1.62 V, 85 C, low R and C | 2.20 | 1.62 | 1.29 | 1.63 |
| ff, 1.62 V, 85 C, low R and C | 2.21 | 1.62 | 1.29 | 1.64 |
| ff, 1.98 V, -40 C, high R and C | 3.03 | 1.98 | 1.89 | 1.99 |
| Limit | at most 1.98 | at most 1.98 | | at most 1.98 |

- Turn-off is set by the bias. VBF falls within a few ns and stops M6, VG falls through its filter and stops M1, and the supply current is under 10 uA 31 to 56 ns after EN falls. M5 then lifts RFOUT through its subthreshold tail, which draws 0.21 to 0.36 uA in the last 100 ns of the bench's power-down.
- MDC is 0.42 um wide at L=2, so VCAS falls over about 100 ns and M2 lets go after M1. OUTS then rises slowly enough for MEC to keep FG with it, and FG stays under VDD at 1.98 V when EN falls. With MDC at 1 um and L=0.15 FG passed VDD by 80 mV at ff, 1.98 V, -40 C, high R and C.
- Turn-on runs through VCAS into the follower. VCAS is the slowest bias node, so until M4 conducts MP1 drives IREP high, VG overshoots and I1 peaks above its final value. OUTS dips to 0.07 to 0.74 V at the four corners, and FG, which Cc holds at OUTS's level, follows to 0.09 to 0.34 V. M5 is off until FG recovers through RFG, and the gain enters its band 334 to 452 ns after EN.
- In power-down Cc holds about 0 V, against -0.06 to 0.62 V when on (FG above OUTS at every corner but ff_hot).
- bias_gen's figure does not move with the repair. At ff_hot the pfet mirror gates PT and PF rise up to 19 mV above VDD at wake-up while the cascode gates charge from IREF, since their pull-ups have let go and no leg conducts yet, so MP1, MQ1, MQ3 and MQ4 read up to 2.00 V against their drains. ENB overshoots VDD by 5 mV on EN's 1 ns edge. Both stay in signoff/pending.
- At code 7 at ff, 1.98 V, -40 C, high R and C, M5 reads 1.99 V against its drain at wake-up (`signoff sim signoff/crossings.toml mode --corner ff_cold_high_rc --at trim_code=0,7 --samples 0 -j 2` on c7d1f8c, design run). VFG falls to its working level within about 100 ns of EN, and RFG takes FG 0.45 V under OUTS before I1 starts, and the larger dip of I1's overshoot at code 7 then takes FG 15 mV below VSS. Code 0 there, and codes 0 and 7 at ss_cold and ff_hot, read at most 1.98 V. The rows are at code 4, so this stands in signoff/pending as wakeup_code_7.
- The mode bench takes about 20 s at tt, the sleep and supply benches about 1 s each (`signoff sim` at tt, one core). Steps of 40 ps read the gain about 0.1 dB under steps of 20 ps and every settling time the same in half the time.

### Planted fault

tests/faults/iref_switch_gate_to_vss.patch ties MEI's gate to VSS, so the IREF switch never opens. On a copy of the tree with the patch applied and the netlists rebuilt, the sleep bench read 96.5 to 99.4 uA at the four corners against 0.00007 to 0.097 uA without it, so the sleep row fails at every corner. It stands in signoff/plait.toml as a [[fault]] with `fails = "spec:sleep"`.

### Design failures

| What failed | Cause | Fix |
|---|---|---|
| MQ2 at 0.112 and 0.130 V of VSD against VDSAT of 0.130 and 0.167 V at ss_cold and ss_hot, RFOUT following VDD at 0.56 V/V (R18) | VFGR = VGS(MFR) + I RFR rose with the high-R corner and its temperature coefficient | MQ2 at L=2 on its own diode, RFR shorter and RFV from VDD. At least 85 mV at both slow corners, 16 mV of shift for 100 mV |
| RFOUT near 0.37 V at ff_hot with RFR alone scaled for MQ2's margin (estimate from the operating points) | NFR spreads 27 % between ss_hot and ff_hot | 7 % of NFR from VDD through RFV |
| RFOUT shift 20 mV at ss_cold for 100 mV with RFV at 10 % (design run) | RFV's share and MQ2's rising current add | RFV at 7 %, MQ2 at L=2 with VDSAT 0.074 to 0.098 V |
| Sleep current 0.72 uA at ff_hot, 0.62 uA of it into IREF (sleep bench on the working tree before ad70ef4) | subthreshold leakage of MEI at 20 um, L=0.15 with VSG of 0 | MEI 40 um at L=0.5, 0.007 nA into IREF and 0.097 uA in all |
| Macro IIP3 1.9 dB lower at tt and 4.1 dB lower at ff_hot than before (table above) | RFOUT 0.46 to 0.51 V instead of 0.54 to 0.58 V lowers M6's VDS | not fixed. The rows hold. A higher RFOUT at tt and ff_hot needs a larger VDD share, which the supply row allows only if MQ2's current rises less with its VSD |
| M5's gate 0.58 to 1.05 V below VSS at wake-up, 2.20 to 3.03 V against its drain at every corner and crossing (gate_voltage row, mode bench on ff16eb5) | in power-down OUTS rose to VDD while MDF held VFG, and through RFG the gate FG, at VSS, so Cc held the whole supply and carried OUTS's fall at wake-up to FG | MEC shorts Cc while EN is low, MEF opens RFR's leg and MDF is gone. M5 at 1.28 to 1.89 V (mode bench on c7d1f8c) |
| FG 0.5 V above VDD at ss_hot when EN fell with a 1 um pull-up on VFG, and 0.13 V above at ff, 1.98 V, -40 C, high R and C with a 5 um pull-up on FG (design runs of the mode bench on the working tree before c7d1f8c) | OUTS rises as M1 and M2 let go faster than FG can follow through RFG, and a strong pull-up on FG drags OUTS up through Cc before the bias lets go | a switch across Cc (MEC) in place of a pull-up, and MDC weak so that OUTS rises after M1 lets go |
| M2 at 1.99 V at 1.98 V with MEC at 5 um (the same design runs) | MEC's channel charge lifts OUTS 6 mV above VDD as it lets go on EN's 1 ns edge | MEC at 2 um, 2 mV above VDD |
| bias_gen's devices at 2.00 V at ff_hot and 1.99 V at ff, 1.98 V, -40 C, high R and C at wake-up (gate_voltage_bias row) | PT and PF float up while the cascode gates charge, and ENB's inverter overshoots on EN's edge | not fixed, listed in signoff/pending |
| M5 at 1.99 V at code 7 at ff, 1.98 V, -40 C, high R and C (design run above) | VFG settles before I1, and I1's overshoot at code 7 dips OUTS to 0.07 V | not fixed, listed in signoff/pending |

## Redrawn cg_stage

The core was redrawn for the review's findings R17, R19, R20, R24, R26 and R32. Figures come from the tree at 525718d, with `make netlists layout merged osdi` first. The cell is 131.04 by 105.23 um (the script's last line in build/gds/cg_stage.log), 13,789 um2 by the lvs figure. `signoff run signoff/cg_stage.toml` ends SIGNOFF PASS: no DRC error from KLayout or Magic, LVS matched, the unvia fault caught, and the s11 and nf rows met on the rc extraction.

### Drawing

- VG runs from the three VG capacitor columns on a metal-4 sheet over the rows, through via-3 arrays to metal-3 straps over both gate bars of M1, then via-2 and via-1 arrays to a metal-2 strap along the lower bar and to pads between the D1 straps on the upper bar. Every gate finger of M1 and M3 keeps its poly contacts at both ends.
- VCAS has metal-3 straps over both gate bars of M2, fed from both ends of row B, and a wide metal-3 plate under the load to its capacitor and to the bottom edge. Neither covers the OUTS bus.
- RFIN has a metal-3 strap over its metal-2 bus and leaves through a gap in the VG strap. M1's RFIN columns carry metal 1 over 90 % of their height.
- The capacitors' metal-3 plane comes down a 6 um strap beside the ring to the VSS bar on the bottom edge, with via-1 and via-2 arrays into the ring's left side next to M1. A tap strip between the rows shortens the substrate path from M1's body.
- M3 and M4 are halves of 2 fingers at both ends of the 64 fingers, inside the dummies, on the same pitch. LVS merges the halves, so the schematic keeps M3 and M4 at W=20 nf=4. N34 joins the halves on metal 3 between the rows, IREP on metal 2 above the ring. Each half of M3 has its own metal-2 strap down to the VSS bar.
- RL, RS, MS and CS stand right of the ring, toward the follower.

| Port | Edge | Metal |
|---|---|---|
| RFIN | bottom | metal 2 |
| VSS | bottom and left | metal 3 |
| IREP | bottom | metal 2 |
| VCAS | bottom | metal 3 |
| OUTS | right | metal 2 |
| GAIN | right | metal 2 |
| VDD | right | metal 2 |

![cg_stage layout](layout_cg_stage.png)

### Wire resistance

From `make wires` (the rc extraction of signoff/cg_stage.toml read by layout/net_resistance.py). Each end is joined: all capacitor plates of the net, all gate terminals of the device. "To the fingers" stops at the wire nodes next to the device terminals. "To the terminals" adds the generator's own contact columns and gate poly as the extraction lumps them. The landed core's column is the same script on the rc extraction of the landed drawing.

| Net | Landed core, to the terminals (ohm) | Redrawn, to the fingers (ohm) | Redrawn, to the terminals (ohm) |
|---|---|---|---|
| VG, capacitor plates to M1's gates | 27.7 | 0.14 | 8.17 |
| VCAS, capacitor plates to M2's gates | 37.4 | 1.07 | 9.11 |
| RFIN, port to M1's sources | 1.10 | 0.12 | 0.84 |
| Capacitor plane to the VSS port | 8.1 | | 0.22 |

- The 8.0 ohm between the wire next to M1's fingers and their gate terminals is gate poly. The extraction lumps each finger at about 512 ohm, a quarter of the finger's 1.6 kohm, where a finger contacted at both ends has a noise resistance of a twelfth. So the rc figures below already hold M1's gate poly, about four times over.
- With capacitance only, the gate poly is in no simulation. It stays a line of the noise budget (R31): 2.1 ohm, about 0.07 dB at ss_hot, to add to the c figures.

### Noise figure, rc against c

`signoff sim signoff/cg_stage.toml noise --corner tt,ss_cold,ss_hot,ff_hot` (rc), and the same command on a copy of signoff/cg_stage.toml with parasitics = "c". GAIN high, code 4.

| Corner | Landed, rc (dB) | Landed, c (dB) | Redrawn, rc (dB) | Redrawn, c (dB) | rc minus c (dB) |
|---|---|---|---|---|---|
| tt | 5.07 | 4.12 | 4.49 | 4.18 | 0.31 |
| ss_cold | 4.07 | 3.15 | 3.51 | 3.20 | 0.31 |
| ss_hot | 6.01 | 5.05 | 5.46 | 5.13 | 0.34 |
| ff_hot | 5.84 | 4.94 | 5.30 | 5.00 | 0.30 |

The landed columns are the design review's (R17). The nf row (at most 5.5 dB) holds at ss_hot by 0.04 dB. The target of 0.15 dB between rc and c at ss_hot is missed by 0.19 dB. Shorting one net's resistors at a time in the rc netlist at ss_hot (design runs through the configuration's extracted key): VG 5.28 dB, RFIN 5.37, VSS 5.40 (M1's body terminals alone 5.39), VCAS 5.46. What remains sits inside the devices' terminals: the lumped gate poly above, the contact columns of M1's sources (0.72 of RFIN's 0.84 ohm) and 12 ohm from M1's body terminals to the ring.

### Gain step

GAIN low joins RS (res_high_po 2.85 by 0.55 um) to OUTS through MS (pfet_01v8, 9 fingers of 5 um, source and well on VDD, gate on GAIN). CS (cap_mim_m3_1, 14 by 14 um) spans RS. We sized them from the 915 MHz gain on the extracted cell, not from the resistor ratio. With MS on, RS and MS come to 0.55 RL at tt, a DC ratio of 9.0 dB. The step at 915 MHz is smaller, since the pole at OUTS costs more in full gain than in low gain. Without CS, the step at 915 MHz on the schematic spread 1.5 dB from ss to ff (5.32 to 6.86 dB with RS 5.73 by 2.4 um and a switch of 60 um). CS gives the low-gain branch the time constant of OUTS. On the schematic it took the spread to 0.6 dB (RS 5.73 by 3.6 um, a switch of 40 um), and on the extracted cell the spread is 1.05 dB.

The step row is the project's gain_step in signoff/plait.toml, `signoff sim signoff/plait.toml ac_low --corner tt,ss_cold,ss_hot,ff_hot` on the merged capacitance extraction. The rc column is benches/ac_low.sp on a copy of signoff/cg_stage.toml. The cost of the off switch compares full gain and NF with a copy of the drawing without its GAIN STEP section, against the schematic of 4f07dd1, on the same copies of signoff/cg_stage.toml.

| Corner | Step, c merged (dB) | Step, rc (dB) | S11 at GAIN low (dB) | Full-gain cost, c (dB) | Full-gain cost, rc (dB) | NF cost, c (dB) | NF cost, rc (dB) |
|---|---|---|---|---|---|---|---|
| tt | 6.35 | 5.65 | -17.9 | 0.45 | 0.45 | 0.03 | 0.03 |
| ss_cold | 5.73 | 5.11 | -13.7 | 0.48 | 0.48 | 0.02 | 0.02 |
| ss_hot | 5.72 | 5.12 | -21.8 | 0.50 | 0.49 | 0.03 | 0.03 |
| ff_hot | 6.77 | 5.98 | -24.7 | 0.40 | 0.40 | 0.03 | 0.03 |

- The step holds 5 to 7 dB at every corner on both extractions, with 0.11 dB to spare at ss on rc. Wire resistance in the low-gain branch takes 0.6 to 0.8 dB off the step (in an earlier sizing, about 11 ohm in RS's contact heads and 13 ohm in MS's source columns).
- The full-gain cost misses its budget of 0.4 dB by up to 0.1 dB. On the schematic it is 0.18 to 0.25 dB, mostly MS's drain. The drawn SW node and CS's bottom plate add the rest: in an earlier sizing, taking SW's wiring capacitors out of the extraction gave back 0.13 dB at tt. A smaller switch or CS widens the spread past the 5 to 7 dB window on rc.
- NF at GAIN low (the nf_low stretch row) read 5.59, 4.27, 6.46 and 6.69 dB in the same run of signoff/plait.toml.

tests/faults/switch_gate_on_vdd.patch puts MS's gate on VDD in the schematic and the drawing alike. On a copy with it applied, LVS matched and the step at tt read 0 dB.

### Replica and mismatch

- The replica's ratio on the schematic, from `signoff sim signoff/plait.toml operating --corner tt,ss_cold,ss_hot,ff_hot --schematic` on 31d219f: I1 over M3's current is 15.93, 15.74, 15.81 and 16.83 at tt, ss_cold, ss_hot and ff_hot, against 16 by the finger count.
- On the extracted core, I1 from the two-tone bench (the DC level of RFIN over the coil) is 1.325, 1.298, 1.310 and 1.410 mA at the same corners (the run on 9354ac6 below), 16.10, 15.95, 15.98 and 16.97 times M3's current from the operating bench.
- No simulation here holds a gradient across the die, so the split replica is judged by its drawing (halves on the same pitch at both ends of M1's row) and by the random mismatch rows, which the whole CI run reports (README, results).

## Low-gain rows and the merged netlist

### Low-gain rows

The gain step is read by benches/ac_low.sp, which runs the ac analysis at GAIN high, sets gain_level to 0 with alterparam, and runs it again, so both modes see one mismatch draw. The low-gain IIP3 and NF rows rerun the specification's own twotone and noise decks with gain_level at 0 through the rows' `at` key, each as a run of its own. From `signoff sim signoff/plait.toml ac ac_low noise twotone function idle stability mode sleep supply model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6` on 9354ac6:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain step at 915 MHz (dB) | 5 to 7 | 6.35 | 5.72 | 5.70 | 6.76 |
| S11 at GAIN low (dB) | at most -9 | -17.9 | -13.6 | -21.7 | -24.6 |
| IIP3 at GAIN low (dBm) | at least 3 (tt), 0 | 5.83 | 3.87 | 5.43 | 5.74 |
| Stage IIP3 at GAIN low, at OUTS (dBm) | | 7.77 | 7.89 | 6.03 | 9.77 |
| NF at GAIN low (dB), stretch | at most 7 | 5.58 | 4.27 | 6.46 | 6.68 |
| IIP3 at GAIN high (dBm) | at least -8 (tt), -11 | -1.16 | -1.87 | -2.74 | -3.46 |

- At GAIN low the stage sees a smaller swing at OUTS and the follower's share, referred to RFIN, falls by the step, so the macro's IIP3 rises by 5.7 to 9.2 dB.
- Against the landed core the macro's IIP3 at GAIN high fell by 1.2 dB at tt and 3.2 dB at ff_hot and rose by 0.4 to 0.8 dB at the slow corners. RFOUT now sits at 0.46 to 0.51 V (bias_gen's repair of R18), and at tt and ff_hot M6 keeps less VDS.

### Merged netlist

A flat extraction keeps every finger of M1 and M2 as a device, and ngspice's time grows with device evaluations. The macro's rows therefore run on build/merged/cg_stage.spice, which plait/fingers.py writes from Magic's capacitance extraction (layout/extract_c.toml). It merges fingers that share gate, bulk, length and their pair of diffusion nets into one device of summed width, finger count and junction areas. signoff matches it against the schematic through the `extracted` key. No `m` is used, so each merged device keeps the mismatch of its whole area.

| Figure at tt | Finger by finger | Merged | Merged minus finger by finger |
|---|---|---|---|
| Gain, ac (dB) | 14.946 | 14.896 | -0.050 |
| S11 (dB) | -18.771 | -18.774 | -0.003 |
| NF (dB) | 4.176 | 4.228 | +0.052 |
| IIP3 (dBm) | -1.188 | -1.160 | +0.028 |

- Finger by finger is `signoff sim` of a copy of signoff/plait.toml without the `extracted` key on 31d219f. Merged is the run on 9354ac6 above (same circuit).
- The gain and NF differ because the kit's nfet model gives each device its own body network of 50 ohm resistors (rbodymod = 1, with rbdb, rbsb and rbpb in the model card, not instance parameters). 64 fingers carry 64 networks in parallel, and the merged device one, as the schematic's device does. The junction capacitances, gm and gds of M1 agree within 0.1 % (ngspice `show` of M1 against one finger times 64). The merged netlist is the pessimistic side by 0.05 dB.
- The function bench at tt took 88 s finger by finger and 17 s merged (767b881 with the merge added), and the whole of signoff/plait.toml on that tree took 12 min with `-j 4`.

### Crossings on the rc extraction

signoff/crossings_rc.toml runs the S11, gain and NF rows at the three crossings on the core's rc extraction. From `signoff sim signoff/crossings_rc.toml ac noise --corner ss_hot_low_rc,ff_hot_low_vdd,ff_cold_high_rc` on 31d219f:

| Crossing | S11 (dB) | Gain (dB) | NF, rc (dB) | NF, c (dB) |
|---|---|---|---|---|
| ss, 1.62 V, 85 C, low R and C | -24.7 | 13.44 | 5.65 | 5.38 |
| ff, 1.62 V, 85 C, low R and C | -41.9 | 13.33 | 5.48 | 5.25 |
| ff, 1.98 V, -40 C, high R and C | -15.3 | 16.35 | 3.00 | 2.75 |

- The c column is signoff/crossings.toml on the merged netlist, same tree.
- NF on rc misses 5.5 dB at the slow-device, low-R, hot crossing by 0.15 dB, and it stays on the pending list. The resistance inside M1's terminals (the lumped gate poly, source contacts and body) adds about 0.3 dB on rc. Shorter fingers of M1 would cut the gate poly, at the cost of a redraw of the core.
- The function row at the crossings stays on the capacitance extraction: a transient on the rc netlist ran for over 10 minutes at one crossing before we stopped it.
