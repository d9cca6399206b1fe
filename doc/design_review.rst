Design review of the plan
=========================

The plan was read by reviewers who had no part in it, and who worked concrete cases through it by
hand. Each finding below names the case that failed, the fix taken into the plan, and the bench or
run that covers it here. Findings R9 and R10 came from a second reading of the plan and the
specification, with no simulation. Findings R11 to R16 came from a reading of the revised plan after
the first cut.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A matched CG stage adds 4 Rs/RL, not Rs/RL. With RL of 330 ohm, g1 near 17 mS and the
       358/290 K scaling, NF came to 5.7 to 6.1 dB at the hot corners.
     - serious
     - RL near 550 ohm, follower decoupled, M1 sized for g1 near 22 mS at code 4, budget per corner
       with T/290 scaling.
     - noise bench at every corner in CI (nf row), on the extracted core. Contributors at tt and
       ss_hot are in the design notes. The crossings of the plan run in CI through
       signoff/crossings.toml (NF 5.28 dB at ss, 1.62 V, 85 C with low R, the worst case).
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
       every corner (model bench on 791548d, five attempts in the design notes).
   * - R4
     - At 1.2 to 1.6 mA M1 sits far above the density of the third-order null, which would fall
       below the lowest trim code.
     - serious
     - I1 from a bias sweep, W1 for g1 near 22 mS, code 4 on the null.
     - `make sweep`, the trim sweep of twotone and noise at the four corners, in the design notes,
       and the width trial at 320, 480 and 640 um. The null lies at 0.72 to 0.88 mA, below code 0
       (0.97 mA) at every corner, because code 4 stays at 1.32 mA for NF at ss_hot. `make
       sweetspot` on fc38050 puts the stage's peak at or below 0.885 to 0.996 mA and the
       calculator's null at 1.24 to 1.96 mA, and `make cascode` shows the cascode as the term the
       calculator leaves out. This finding stays open, in signoff/pending as sweet_spot_at_mid_code.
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
       VT / (Rs (2 - 1/beta)) within 0.5 % at beta 5, 100 and infinity, the kernels agree with a
       harmonic-balance solution of the same polynomial circuit within 0.2 dB, and each bad input
       in tests/cases/ gives its error. The fault volterra_third_order_sign is caught in
       `signoff run signoff/plait.toml`.
   * - R8
     - The locked corners pair slow devices with high R only. Slow devices at 85 C with low R gave
       10.4 dB of gain and 6.1 dB NF with the first budget.
     - moderate
     - Crossings named in the plan, run before the corners close.
     - signoff/crossings.toml holds the three crossings with the rows of s11, gain, nf and function,
       run in CI. Operating points from a design run with `--schematic` in the design notes.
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
       VDSAT from a design run with `--schematic` (design notes, trim extremes). M2 keeps 72 mV at
       ss_hot and code 7. NF at ss_hot and code 0 is 5.85 dB, stated in the datasheet's trim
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
     - `make sweetspot` on fc38050 steps codes 0 to 7 at IREF of 96, 100 and 104 uA at the four
       corners. M1's VDS moves at most 14.3 mV from code 4 and RFOUT at most 21.4 mV, so every
       point is in the peaks. On 498d22a M1's VDS moved 30.3 to 37.2 mV at code 0 with 104 uA,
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
