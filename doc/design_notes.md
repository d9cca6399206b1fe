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

## Not run yet

- The crossings of the plan (slow devices with low R at 85 C, fast devices at 1.62 V and 85 C, fast devices with high R at -40 C, trim extremes at ss_cold) and the operating points at codes 000 and 111.
- The Volterra calculator's sweet-spot current at each corner, against this bias sweep.
