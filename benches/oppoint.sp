* PLAIT oppoint: operating points of M1, M2, M5 and M6 for design runs

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
rsrc rfin 0 50

.control
set num_threads=1
* The probes name devices of cg_stage, so run this deck with --schematic only. No row uses it.
op
print v(xlna.xstage.d1) v(xlna.outs) v(rfout) v(xlna.vcas) v(xlna.vfg) v(xlna.vbf)
let m1_id = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_vds = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vds = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xlna.xstage.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m5_id = @m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[id]
let m5_gm = @m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[gm]
let m5_vdsat = @m.xlna.xfollower.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m6_id = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[id]
let m6_gm = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[gm]
let m6_vds = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[vds]
let m6_vdsat = @m.xlna.xfollower.xm6.msky130_fd_pr__nfet_01v8[vdsat]
print m1_id m1_vds m1_vdsat m2_vds m2_vdsat m5_id m5_gm m5_vdsat m6_id m6_gm m6_vds m6_vdsat
.endc
.end
