* PLAIT operating point of M1 to M6, design runs only

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
rsrc src rfin 50
vsrc src 0 dc 0

.control
set num_threads=1
* The probes name devices of cg_stage, so run this deck with --schematic only. No row uses it.
op
print v(xlna.xstage.d1) v(xlna.outs) v(rfout) v(xlna.vcas) v(xlna.vfg) v(xlna.vbf) v(xlna.xbias.nfr) v(iref) v(xlna.xbias.irefi)
let g1_ms = 1e3*(@m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[gmbs])
let m1_id_ma = 1e3*@m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_vds_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vgs_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vgs]
let m2_vds_v = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat_v = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3_id_ua = 1e6*@m.xlna.xstage.xm3.msky130_fd_pr__nfet_01v8[id]
let replica_ratio = m1_id_ma*1e3/m3_id_ua
let m5_id_ma = 1e3*@m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[id]
let m5_gm_ms = 1e3*@m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[gm]
let m5_vdsat_v = @m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m6_id_ma = 1e3*@m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[id]
let m6_gm_ms = 1e3*@m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[gm]
let m6_vds_v = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[vds]
let m6_vdsat_v = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[vdsat]
print g1_ms m1_id_ma m1_vds_v m1_vdsat_v m1_vgs_v m2_vds_v m2_vdsat_v m3_id_ua replica_ratio
print m5_id_ma m5_gm_ms m5_vdsat_v m6_id_ma m6_gm_ms m6_vds_v m6_vdsat_v

* BIAS_GEN PFETS
* The model gives VDS and VDSAT of a pfet as positive numbers, so the margin is VSD minus VDSAT.
let mp0_margin_v = @m.xlna.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
let mp1_margin_v = @m.xlna.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let mq0_margin_v = @m.xlna.xbias.xmq0.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq0.msky130_fd_pr__pfet_01v8[vdsat]
let mq1_margin_v = @m.xlna.xbias.xmq1.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq1.msky130_fd_pr__pfet_01v8[vdsat]
let mq2_margin_v = @m.xlna.xbias.xmq2.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq2.msky130_fd_pr__pfet_01v8[vdsat]
let mq3_margin_v = @m.xlna.xbias.xmq3.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq3.msky130_fd_pr__pfet_01v8[vdsat]
let mq4_margin_v = @m.xlna.xbias.xmq4.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq4.msky130_fd_pr__pfet_01v8[vdsat]
let mq2_vsd_v = @m.xlna.xbias.xmq2.msky130_fd_pr__pfet_01v8[vds]
let mq2_vdsat_v = @m.xlna.xbias.xmq2.msky130_fd_pr__pfet_01v8[vdsat]
let mq5_margin_v = @m.xlna.xbias.xmq5.msky130_fd_pr__pfet_01v8[vds] - @m.xlna.xbias.xmq5.msky130_fd_pr__pfet_01v8[vdsat]
print mp0_margin_v mp1_margin_v mq0_margin_v mq1_margin_v mq2_margin_v mq3_margin_v mq4_margin_v mq5_margin_v mq2_vsd_v mq2_vdsat_v

* MIRROR RATIOS
let mbr_id_ua = 1e6*@m.xlna.xbias.xmbr.msky130_fd_pr__nfet_01v8[id]
let m6_over_mbr = m6_id_ma*1e3/mbr_id_ua
let mp1_over_mp0 = @m.xlna.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]/@m.xlna.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
let mq4_over_mp0 = @m.xlna.xbias.xmq4.msky130_fd_pr__pfet_01v8[id]/@m.xlna.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
let mq1_over_mq0 = @m.xlna.xbias.xmq1.msky130_fd_pr__pfet_01v8[id]/@m.xlna.xbias.xmq0.msky130_fd_pr__pfet_01v8[id]
let mq3_over_mq0 = @m.xlna.xbias.xmq3.msky130_fd_pr__pfet_01v8[id]/@m.xlna.xbias.xmq0.msky130_fd_pr__pfet_01v8[id]
let mq2_over_mq5 = @m.xlna.xbias.xmq2.msky130_fd_pr__pfet_01v8[id]/@m.xlna.xbias.xmq5.msky130_fd_pr__pfet_01v8[id]
let mcr_id_ua = 1e6*@m.xlna.xbias.xmcr.msky130_fd_pr__nfet_01v8[id]
let mfr_id_ua = 1e6*@m.xlna.xbias.xmfr.msky130_fd_pr__nfet_01v8[id]
print mbr_id_ua m6_over_mbr mp1_over_mp0 mq4_over_mp0 mq1_over_mq0 mq3_over_mq0 mq2_over_mq5 mcr_id_ua mfr_id_ua
.endc
.end
