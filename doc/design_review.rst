Design review of the plan
=========================

The plan was read by reviewers who had no part in it, and who worked concrete cases through it by
hand. Each finding below names the case that failed, the fix taken into the plan, and the bench or
run that covers it here. Findings R9 and R10 came from a second reading of the plan and the
specification, with no simulation.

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
     - noise bench at every corner in CI (nf row). Largest contributors at tt are in the design
       notes. The crossings of the plan are not run yet.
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
     - not built yet. The model bench and the model_iip3 row are on the pending list.
   * - R4
     - At 1.2 to 1.6 mA M1 sits far above the density of the third-order null, which would fall
       below the lowest trim code.
     - serious
     - I1 from a bias sweep, W1 for g1 near 22 mS, code 4 on the null.
     - trim sweep of twotone at tt in the design notes. It shows the null near 0.8 mA as the review
       expected, but with g1 near 17 mS there, and the noise figure at the hot corners then misses.
       Code 4 is placed at 1.19 mA and the null sits at code 0. This finding stays open.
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
     - circuit built as fixed. The ac and twotone runs at ss_cold with codes 000 and 111 are not run
       yet.
   * - R7
     - A calculator expanded in the source voltage, with no control-terminal conductance, misses the
       finite-beta closed form by 16 %.
     - moderate
     - Expand in vgs = -v(RFIN) and add a linear control-terminal conductance.
     - not built yet. The calculator and its tests are on the pending list.
   * - R8
     - The locked corners pair slow devices with high R only. Slow devices at 85 C with low R gave
       10.4 dB of gain and 6.1 dB NF with the first budget.
     - moderate
     - Crossings named in the plan, run before the corners close.
     - not run yet.
   * - R9
     - The rows of the extracted circuit run in a configuration that judges schematics. Once
       cg_stage and bias_gen are drawn and their wire loads dropped, IIP3, S11, gain and NF would run
       on a circuit with no wiring at all.
     - serious
     - A configuration of kind analog runs plait_lna with the extracted cg_stage and bias_gen and
       carries iip3_tt, iip3, s11, gain and nf at every corner. Schematic runs keep their wire loads.
     - not built yet. The rule is in the pending row for the extracted rows.
   * - R10
     - A follower polynomial from a DC transfer misses the load current of the mixer port at
       915 MHz (about 0.63 mA peak against 2.5 mA), which causes most of the follower's distortion.
       The model would read 3.5 to 4.8 dB too linear.
     - serious
     - M5 is modelled as a polynomial current in its gate-source voltage, from a DC sweep of M5,
       driving the real mixer port.
     - not built yet. The rule is in the pending row for the model.
