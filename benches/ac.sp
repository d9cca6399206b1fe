* PLAIT ac: gain and input match over the band

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(rfin) v(xlna.outs) v(rfout) v(xlna.irep) v(xlna.vcas) v(xlna.vfg) v(xlna.vbf) i(vdd)
ac lin 66 863e6 928e6
wrdata ac.dat v(src) v(rfin) v(rfout)
.endc
.end
