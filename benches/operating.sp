* PLAIT operating point of M1 to M4, design runs only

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
op
let g1_ms = 1e3*(@m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[gmbs])
let m1_id_ma = 1e3*@m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_vds_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vgs_v = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vgs]
let m2_vds_v = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat_v = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3_id_ua = 1e6*@m.xlna.xstage.xm3.msky130_fd_pr__nfet_01v8[id]
let replica_ratio = m1_id_ma*1e3/m3_id_ua
print g1_ms m1_id_ma m1_vds_v m1_vdsat_v m1_vgs_v m2_vds_v m2_vdsat_v m3_id_ua replica_ratio
.endc
.end
