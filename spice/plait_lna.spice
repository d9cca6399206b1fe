* PLAIT common-gate LNA macro

.subckt plait_lna VDD VSS RFIN RFOUT IREF TRIM2 TRIM1 TRIM0 EN GAIN
xstage VDD VSS RFIN IREP VCAS OUTS GAIN cg_stage
xbias VDD VSS IREF TRIM2 TRIM1 TRIM0 EN IREP VCAS VFG VBF bias_gen
xfollower VDD VSS OUTS RFOUT VFG VBF EN follower

* ESTIMATED WIRE LOADS
* Routing between the blocks, to be drawn with the top level. cg_stage draws its own RFIN lead and is extracted.
cwire_irep IREP VSS 10f
cwire_vcas VCAS VSS 10f
cwire_outs OUTS VSS 25f
cwire_vfg VFG VSS 10f
cwire_vbf VBF VSS 10f
cwire_rfout RFOUT VSS 30f
.ends
