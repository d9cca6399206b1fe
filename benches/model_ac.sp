* PLAIT model_ac: node transfers at 915 and 5 MHz and the operating point, for the model's parameters

.include ../spice/plait_lna.spice
.include trim.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT AND COIL
* vcoil reads the coil's current, so the macro's own input admittance is known.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
vcoil rfin coil dc 0
xcoil coil 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 en gain plait_lna
xport rfout vdd 0 mixer_port

* COUPLING CAPACITOR
* A copy of the follower's Cc on its own source gives the kit's value at the corner.
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let outs_op = v(xlna.outs)
let gate_op = v(xlna.xfollower.fg)
let rfout_op = v(rfout)
print outs_op gate_op rfout_op
ac lin 1 915e6 915e6
let isource = (v(src) - v(rfin))/50
let iunit = -i(vunit)
wrdata model_ac.dat v(rfin) isource i(vcoil) v(xlna.xstage.d1) v(xlna.outs) v(xlna.xfollower.fg) v(rfout) iunit
* DIFFERENCE FREQUENCY
ac lin 1 5e6 5e6
wrdata model_ac_difference.dat v(xlna.outs) v(xlna.xfollower.fg) v(rfout)
.endc
.end
