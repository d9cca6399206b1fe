# PLAIT design notes

PLAIT drives the source of a common-gate nfet_01v8 (M1) from the 50 ohm port through an off-chip coil, cascodes it with M2 into a res_high_po load, and buffers the load with a MIM-coupled source follower into the mixer port. A replica of M1 and M2 (4 of their 64 fingers) in bias_gen carries a trimmed copy of the bench current, so the current density of M1 follows the bench current and the trim code.

Unless a note says otherwise, every figure here comes from the schematic netlists of the leaf cells with the estimated wire loads of plait_lna, at code 4 and a bench current of 100 uA.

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

## Trim sweep and the third-order null

`make sweep` runs the twotone bench at tt for codes 0 to 7 (`signoff sim signoff/plait.toml twotone --corner tt --at trim_code=0,...,7 --samples 0`) and plots the IIP3 of the stage at OUTS and of the whole macro at RFOUT against the M1 current, which it reads from the DC drop across the coil's 1 ohm. The plot is doc/sweet_spot_tt.png.

![Trim sweep at tt](sweet_spot_tt.png)

| Trim code | I1 (mA) | Stage IIP3 (dBm) | Macro IIP3 (dBm) | Gain (dB) |
|---|---|---|---|---|
| 0 | 0.817 | 5.92 | -1.23 | 14.71 |
| 1 | 0.912 | 4.67 | -2.23 | 15.12 |
| 2 | 1.006 | 2.89 | -2.67 | 15.47 |
| 3 | 1.098 | 2.44 | -2.77 | 15.76 |
| 4 | 1.190 | 1.90 | -3.00 | 16.01 |
| 5 | 1.281 | 1.01 | -3.35 | 16.21 |
| 6 | 1.371 | 0.89 | -3.38 | 16.39 |
| 7 | 1.461 | 0.27 | -3.73 | 16.55 |

The same sweep with M1 and M2 at 48 fingers (240 um, the replica ratio then 12) put the stage's IIP3 peak at code 2, 0.77 mA and 4.61 dBm, with 3.69 dBm at code 4 (0.91 mA). The ac bench printed g1 = gm + gmbs of M1 there as 15.9 mS (`signoff sim signoff/plait.toml ac --corner tt --at trim_code=2` on that width). At 320 um the stage's IIP3 still rises at code 0, where g1 is 17.5 mS. The review expected the null near 0.8 to 1.0 mA, and the sweeps agree. They do not agree with g1 near 22 mS there. g1 is itself part of Y(2w), so a wider device meets the cancellation at a lower density and g1 at the null stays below 18 mS in both sizings. The 240 um sizing gave NF of 5.98 dB at ss_hot and 5.83 dB at ff_hot.

We chose the noise figure, a binding row at every corner, over the position of the null. M1 is 320 um and code 4 runs it at 1.19 mA with g1 of 24.3 mS at tt (21.9 mS at ss_hot, 21.4 mS at ff_hot, 28.8 mS at ss_cold, from `signoff sim signoff/plait.toml ac --corner CORNER`), where the stage still gives 1.9 dBm at tt. The null lies at or below code 0, the edge of the trim range. Code 4 is therefore not on the null, which the plan asked for, and this stays open in the design review (R4).

The macro's IIP3 is set mostly by the follower. The stage alone is 4 to 7 dB more linear than the macro at every code, so moving M1 off its null costs the macro less than 2 dB.

## Follower, headroom and noise repairs

We raised the follower's current, widened M5, lifted RFOUT and lowered VCAS. The figures below are at code 4 on the schematic, from runs of `signoff sim signoff/plait.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0` (benches ac, noise, twotone, idle and stability, and oppoint with `--schematic`) on the follower commit 262a79c, with the oppoint bench of the commit after it. The first-cut figures are the same commands on 86eafa3.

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

## Not run yet

- The crossings of the plan (slow devices with low R at 85 C, fast devices at 1.62 V and 85 C, fast devices with high R at -40 C, trim extremes at ss_cold) and the operating points at codes 000 and 111.
- The Volterra calculator's sweet-spot current at each corner, against this bias sweep.
