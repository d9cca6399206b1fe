Design review
=============

Readers who had no part in the design read the plan, and later the landed macro and the revised
plan, hunting ordinary operation, limits and mode changes, and the budgets by hand. Each finding
below names the case that failed, its severity, the fix we took or the reason there is none, and the
test or run that covers it here. R1 to R8 came from the first reading of the plan, R9 and R10 from a
second reading with no simulation, R11 to R16 from the revised plan after the first cut, R17 to R23
from the landed macro, R24 to R32 from the plan for the two modes and the whole macro drawn, and
R35 from a reading of the landed modes.
R26 to R28 and R32 stay open until the whole macro is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it

   * - R1
     - A matched CG stage adds 4 Rs/RL, not Rs/RL. With RL of 330 ohm, g1 near 17 mS and the
       358/290 K scaling, NF came to 5.7 to 6.1 dB at the hot corners.
     - serious
     - RL near 550 ohm, follower decoupled, M1 sized for g1 near 22 mS at code 4, budget per corner
       with T/290 scaling.
     - noise bench at every corner in CI (nf row), on the extracted core. Contributors at tt and
       ss_hot are in the design notes. The crossings of the plan run in CI through
       signoff/crossings.toml (NF 5.26 dB at ss, 1.62 V, 85 C with low R and C, the worst case).
   * - R2
     - VBF came from a bare mirror leg, whose diode noise mirrored 1 to 25 added 0.8 to 1.1 to F.
     - serious
     - VG, VCAS, VFG and VBF each pass an RC low-pass with a MIM at the gate.
     - noise bench at tt: every bias filter and replica is below 0.001 of F (design notes,
       contributors table).
   * - R3
     - A model fitted from single-tone compression cannot match a sweet-spot two-tone, because the
       coil is seen at DC in one and at 5 MHz in the other.
     - serious
     - The model is a CG element drawing its polynomial current from its own input node, with
       coefficients from the DC sweep of M1. Compression sets P1dB only.
     - the model bench in CI at every corner (model_iip3 and p1db rows). The stage's polynomials
       come from a DC sweep of RFIN and OUTS (benches/sweep_stage.sp), never from compression, and a
       clip of M1's AC current fitted at -13 dBm sets P1dB only. With the charge at OUTS from AC
       runs at held levels of OUTS, the model's IIP3 lies within 0.38 dB of the transistors' at
       every corner (model bench on 791548d, five attempts in the design notes). That run compared
       a two-tone made before the clip was fitted (R23).
   * - R4
     - At 1.2 to 1.6 mA M1 sits far above the density of the third-order null, which would fall
       below the lowest trim code.
     - serious
     - I1 from a bias sweep, W1 for g1 near 22 mS, code 4 on the null.
     - `make sweep`, the trim sweep of twotone and noise at the four corners with the source sweep
       of M1 (datasheet, trim; design notes, sweet spot against the calculator), and the width trial
       at 320, 480 and 640 um. The null lies at 0.72 to 0.88 mA, below code 0 (0.97 mA) at every
       corner, because code 4 stays at 1.32 mA for NF at ss_hot. The runs on fc38050 put the stage's
       peak at or below 0.885 to 0.996 mA and the calculator's null at 1.24 to 1.96 mA, and `make
       cascode` shows the cascode as the term the calculator leaves out. `make sweep` on 1b08f79, after
       the repairs of bias_gen and the redrawn core, puts the peak at code 0 at ss_cold and ss_hot
       and below it at tt and ff_hot. This finding stays open, in signoff/pending as
       sweet_spot_at_mid_code.
   * - R5
     - A port's z0 loads RFOUT in the operating point, so mu would describe a circuit at 10 mA in M5.
     - serious
     - Ports through DC blocks in the stability bench. The bench fails above 1 uA of port DC.
     - stability bench at every corner prints port1_dc_ua and port2_dc_ua (0 at every corner).
   * - R6
     - With M5 DC-coupled to OUTS, RFOUT idles at 0.10 to 0.29 V at ss_cold and code 111, and M6
       leaves saturation.
     - serious
     - Follower gate coupled through a MIM and biased from VFG.
     - ac, noise, function and twotone at ss_cold and ss_hot with codes 0 and 7, run once on the
       extracted core (design notes, crossings and trim extremes). RFOUT's least level is 0.41 V at
       ss_cold and code 7, 0.22 V above M6's VDSAT.
   * - R7
     - A calculator expanded in the source voltage, with no control-terminal conductance, misses the
       finite-beta closed form by 16 %.
     - moderate
     - Expand in vgs = -v(RFIN) and add a linear control-terminal conductance.
     - tests/test_volterra.py: an exponential device from a 50 ohm source returns
       VT / (Rs (2 - 1/beta)) within 0.5 % at beta 5, 100 and infinity (the closed form holds for a
       linear control-terminal conductance, g1/beta, as the calculator takes it), the kernels agree with a
       harmonic-balance solution of the same polynomial circuit within 0.2 dB, and each bad input
       in tests/cases/ gives its error. The fault volterra_third_order_sign is caught in
       `signoff run signoff/plait.toml`.
   * - R8
     - The locked corners pair slow devices with high R only. Slow devices at 85 C with low R gave
       10.4 dB of gain and 6.1 dB NF with the first budget.
     - moderate
     - Crossings named in the plan, run before the corners close.
     - signoff/crossings.toml holds the three crossings with the rows of s11, gain, nf and function,
       run in CI, and signoff/crossings_rc.toml the s11, gain and nf rows on the core's rc
       extraction, whose nf row misses at ss, 1.62 V, 85 C, low R and C (5.65 dB, pending).
       Operating points from a design run with `--schematic` in the design notes.
   * - R9
     - The rows of the extracted circuit run in a configuration that judges schematics. Once
       cg_stage and bias_gen are drawn and their wire loads dropped, IIP3, S11, gain and NF would run
       on a circuit with no wiring at all.
     - serious
     - A configuration of kind analog runs plait_lna with the extracted cg_stage and bias_gen and
       carries iip3_tt, iip3, s11, gain and nf at every corner. Schematic runs keep their wire loads.
     - signoff/plait.toml gives cg_stage its layout key with parasitics = "c", so every row runs
       on the extracted core, and cg_stage's estimated wire load left plait_lna. bias_gen stays a
       schematic within the specification, since the replica it must match is drawn in cg_stage.
   * - R10
     - A follower polynomial from a DC transfer misses the load current of the mixer port at
       915 MHz (about 0.63 mA peak against 2.5 mA), which causes most of the follower's distortion.
       The model would read 3.5 to 4.8 dB too linear.
     - serious
     - M5 is modelled as a polynomial current in its gate-source voltage, from a DC sweep of M5,
       driving the real mixer port.
     - model/plait_follower.va draws M5's current as a cubic in its gate-source voltage and the
       level of RFOUT, from a DC sweep of M5 at the corner, into the real mixer_port. Driven alone
       from OUTS at tt, it reads -71.6 dBc of IM3 against the transistors' -72.5 dBc (design run,
       design notes). A follower with only a linear RFOUT term read -66.1 dBc.
   * - R11
     - The cascode repair gave the drop freed from M1 to RL. At ss_hot and code 4, M2 would keep about
       0.07 V at the two-tone trough, below its VDSAT.
     - serious
     - VCAS comes down so M1 keeps about 0.3 V and M2 gets the rest. RL stays near 550 ohm.
     - twotone prints m2_vds_min_v at every corner from node voltages, and the project row
       cascode_headroom asks at least 0.25 V at code 4 in CI (0.31 V at ss_hot, extracted).
   * - R12
     - Binary trim legs raise code 7 with code 4 fixed. At code 7 M2 left saturation at the ss_hot
       trough, and the trim extremes were never run.
     - serious
     - The step is bounded by code 7 at ss_hot and ss_cold (M2 at least 50 mV above VDSAT at the
       trough), code 0 as low as that allows, the null below code 0 stated per corner.
     - ac and twotone at ss_hot and ss_cold with codes 0 and 7, run once on the extracted core, with
       VDSAT from a design run with `--schematic` (design notes, trim extremes). M2 keeps 57 mV above
       its VDSAT at ss_hot and code 7. NF at ss_hot and code 0 is 5.85 dB, stated in the datasheet's trim
       section, since the specification holds NF at the mid code only.
   * - R13
     - benches/ac.sp probed M1 with @m, which is an ngspice error once cg_stage is extracted.
     - serious
     - No bench that carries a row probes a device of cg_stage. g1 and VDSAT come from the
       operating bench, run with `--schematic` only.
     - `signoff extract signoff/cg_stage.toml cg_stage`, then `signoff sim signoff/cg_stage.toml
       ac --corner ss_cold` printed s11_db = -16.0 dB with no ngspice error, before the layout key
       went into signoff/plait.toml.
   * - R14
     - The sweet-spot comparison swept IREF, which also moves VCAS, VFG and VBF.
     - serious
     - Step the trim code at IREF of 96, 100 and 104 uA and fail where M1's VDS or RFOUT moves more
       than 30 mV from code 4.
     - `make sweetspot` on fc38050, whose sweep `make sweep` now runs, steps codes 0 to 7 at IREF
       of 96, 100 and 104 uA at the four corners. M1's VDS moves at most 14.3 mV from code 4 and RFOUT at most 21.4 mV, so every
       point is in the peaks. `make sweep` on 1b08f79 reads 16 and 17 mV. On 498d22a M1's VDS moved 30.3 to 37.2 mV at code 0 with 104 uA,
       since VCAS held while M2's gate-source voltage fell with the code. bias_gen now feeds a part
       of the VCAS replica's current from the trimmed leg (MQ4).
   * - R15
     - The gate resistance of M1 is in no simulation. Contacted at one end it adds about 0.17 dB of
       NF at ss_hot.
     - serious
     - Every gate finger of M1 and M3 contacted at both ends in the layout script. Rg carried as a
       line of the noise budget.
     - layout/cg_stage.tcl contacts both ends of every finger (128 poly contacts on M1). One noise
       run at ss_hot on the schematic, outside CI, with a poly resistor of 2.1 ohm in series with
       M1's gate gave 5.05 dB against 4.99 dB, and 5.23 dB with 8.4 ohm (design notes).
   * - R16
     - A circuit fault planted in cg_stage's schematic is not what signoff/plait.toml simulates once
       cg_stage is extracted.
     - moderate
     - Planted circuit faults go in bias_gen, the follower or plait_lna.
     - follower_bias_swapped swaps VFG and VBF at the follower's instance in plait_lna and is
       caught by the gain row in `signoff run signoff/plait.toml`. sink_bypass_to_rfout returns
       the follower's sink-gate MIM to RFOUT and is caught by the model_iip3 row there (3.19 dB at
       tt, design run of the model bench at tt and ss_hot with the patch applied). The layout fault
       last_column_unvia is caught by lvs in `signoff run signoff/cg_stage.toml`.
   * - R17
     - An rc extraction of the landed cg_stage puts 27.7 ohm between CG1 and M1's gates (19.7 ohm
       shared in one narrow metal-1 line and single via cuts), and the MIMs' plane returns to VSS
       through one via stack. NF at ss_hot reads 6.01 dB against 5.05 dB with capacitance only. The
       sign-off extracted capacitance only and saw none of it.
     - serious
     - Wide straps of many cuts from the MIMs to the gate bars (at most 2 ohm to the fingers), the
       MIMs' plane tied to VSS by many stacks near M1, VCAS the same, RFIN's lead and source
       columns at most 0.5 ohm. signoff/cg_stage.toml moves to an rc extraction.
     - the nf row of signoff/cg_stage.toml on the rc extraction, at every corner. The rc and c
       figures stand side by side in the design notes (noise budget at ss_hot).
   * - R18
     - At 1.62 V the pfet MQ2 of bias_gen keeps less VSD than its VDSAT at ss_hot and ss_cold,
       since the follower replica's voltage rises with the high-R corner. VFG clamps near the rail
       and RFOUT follows VDD at 0.56 V/V.
     - serious
     - The follower replica's voltage 0.15 to 0.2 V lower, every pfet of bias_gen at least 50 mV
       above VDSAT at 1.62 V at both slow corners.
     - the project row on RFOUT's DC shift over +100 mV of supply at every corner, in
       signoff/plait.toml, and the pfet margins from the operating bench with `--schematic`.
   * - R19
     - The replica M3 and M4 sit as 4-finger islands at one end of the M1 and M2 rows, 19.7 um from
       M1's centroid, with sa = sb = 0 in every simulation. A gradient along the row moves I1, and
       the spread over 30 samples is 0.056 against the stretch bar of 0.05.
     - serious
     - Each replica split into two halves placed symmetrically in its row, on the same gate pitch
       with like neighbours.
     - the mismatch_yield and replica_spread rows rerun on the redrawn core, and I1 over IREP at the
       four corners.
   * - R20
     - cg_stage's one VSS pin lies under RFIN's lead, OUTS is inside the cell between the load's
       strips, and the MIMs' plane reaches VSS through one stack, so the top cannot join the core
       without crossing the RF path.
     - moderate
     - RFIN on the bottom edge, OUTS and RL on the edge that faces the follower, VSS on at least two
       sides, several stacks to the plane.
     - DRC and LVS of cg_stage in signoff/cg_stage.toml, and the top's OUTS strap length in the
       design notes.
   * - R21
     - MBR, MFR, MCR and MQ4 are 1-finger devices mirrored against 100, 40, 64 and 17 fingers,
       while the kit's models give 1- and 2-finger devices 10 to 16 % less current per finger.
     - moderate
     - Matched devices of equal finger width, in multiples of four fingers.
     - the mirror ratios of the operating bench at the four corners, in the design notes.
   * - R22
     - M3's source is on the macro's VSS while M1's returns through the coil. The 1 ohm winding puts
       1.3 mV on RFIN and costs 2.4 % of I1, and each mV of ground offset moves I1 by about 1.9 %.
       The datasheet gave no bound for either.
     - moderate
     - The datasheet states the coil's allowed winding resistance and ground offset for I1 within
       one trim step (7 %).
     - datasheet, operating conditions: at most 3.9 ohm alone, 3.7 mV alone, or 2 ohm with 2.4 mV,
       with a design run at tt that reads the slopes at 2.3 % and 1.7 % per mV.
   * - R23
     - The model bench ran its compared two-tone with clip_current at 1 A before it fitted the clip,
       and left a parameter file with the fitted clip (1.26 mA), so the compared model was not the
       one delivered.
     - moderate
     - plait/model.py runs the compared two-tone after the clip search, on the final parameters,
       and takes the clip search's small-signal gain from a run of its own at no clip.
     - the model_iip3 row. Rerun at tt on d6cafbc with every block from its schematic: 0.70 dB
       against 1.5 dB, with a clip of 1.90 mA (design notes, Verilog-A model).
   * - R24
     - A gain step set by the resistor ratio gives 4.7 dB at ss_hot. The OUTS pole (about 165 fF on
       643 ohm) costs 1.75 dB in full gain and 0.64 dB in low gain, and a pfet switch on the OUTS
       side loses a third of its overdrive. Its off state adds about 26 fF, 0.34 dB of full gain.
     - serious
     - The second load sized from the 915 MHz step (load and switch about 0.8 RL), the switch placed
       where its off state costs least, at most 0.4 dB of full gain.
     - the gain_step row (5 to 7 dB) at every corner, and the full-gain rows with the switch drawn.
       The off switch costs 0.40 to 0.50 dB of full gain, over its budget (pending,
       gain_switch_off_cost).
   * - R25
     - With NB pulled to VSS in power-down, the 100 uA bench current still flows through the IREF
       diode's resistor to VSS, 20 times the sleep budget, and a row on VDD's current alone passes.
     - serious
     - IREF's path opens inside the macro when EN is low, NB is held under 50 mV, and the sleep row
       counts IREF's current with VDD's.
     - the sleep current rows at every corner, with IREF counted.
   * - R26
     - M3's source and bias_gen's mirrors return to the same VSS as the follower's 4.9 mA. Each mV
       between M3's source and the coil's return moves I1 by 24 uA and M2's least VDS by about
       14 mV, so 0.8 ohm of shared strap takes the cascode row's margin at ss_hot. Neither
       extraction of the core sees it.
     - serious
     - Open until the whole macro is drawn. M3's source and the mirrors reach the VSS pin on their
       own strap and the follower on its own.
     - open, for the drawn macro: a project row on an rc extraction of the whole macro, I1 within
       1 % of the schematic.
   * - R27
     - A flat extraction of the whole macro holds about 790 transistor fingers against 172 today, so
       the transient rows would take about 4.6 times as long, over two hours on 8 cores.
     - serious
     - Parallel fingers merged into one device of summed width in the extracted netlists (never m),
       checked once against the unmerged netlist. Done for the drawn core, whose rows run merged.
       Open for bias_gen and the follower until they are drawn.
     - the CI wall time in the README (at most 30 minutes on 8 cores), and merged against unmerged
       figures at tt in the design notes (within 0.052 dB). The whole macro stays open.
   * - R28
     - Both circuit faults patch files that the rows stop simulating once the whole macro is drawn
       (spice/plait_lna.spice and xschem/follower.sch), so LVS fails in their place.
     - serious
     - Open until the whole macro is drawn. A circuit fault on a drawn block patches its schematic
       and its drawing script alike.
     - open, for the drawn macro: each [[fault]] caught by its row.
   * - R29
     - At turn-on VCAS is the slowest node (a 24 uA slew into 3.6 pF for about 180 ns, then about
       73 ns), so at code 7 M4 is off for about 80 ns and I1 overshoots toward 2 mA before it
       settles.
     - moderate
     - Turn-on read at codes 0, 4 and 7, at the slow cold corner too.
     - the turn-on rows of the mode bench at code 4 at every corner, and a design run of the same
       bench at codes 0 and 7 at ss_cold (630 and 590 ns, design notes, mode bench).
   * - R30
     - A GAIN change steps OUTS by about 0.42 V at ss_hot, which Cc carries to the follower's gate,
       so M5 cuts off for about 90 ns on the way back to full gain.
     - moderate
     - A settling budget for GAIN changes beside EN's: gain within 0.5 dB in at most 1 us.
     - the GAIN settling row of the mode bench, which steps GAIN both ways under a tone.
   * - R31
     - M1's gate poly (2.1 ohm with both ends contacted) is in neither extraction, since the kit's
       models have rgatemod = 0 (about 0.07 dB at ss_hot).
     - moderate
     - None in a simulation. It stays a line of the noise budget.
     - the noise budget at ss_hot in the design notes (+0.06 dB from the R15 run), to add to the
       capacitance extraction. The rc extraction lumps the poly of each finger at a quarter of its
       resistance, so the rc figures hold it about four times over (design notes, redrawn
       cg_stage).
   * - R32
     - RL is drawn at cg_stage's left edge while the follower sits to its right, so OUTS would run
       about 110 um (about 10 fF, 0.13 dB of gain).
     - moderate
     - RL and the second load are drawn on the right edge of the core, which will face the
       follower. The strap itself waits for the whole macro.
     - open, for the drawn macro: the top's OUTS strap length in the design notes.
   * - R35
     - Wake-up drove M5's gate to -1.05 V, 3.03 V against its drain at ff_cold_high_rc, since Cc
       held the whole supply in power-down.
     - serious
     - MEC shorts Cc while EN is low.
     - the gate_voltage rows at every corner and crossing.
