* PLAIT ac_low: gain step and input match at GAIN low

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
* FULL GAIN
op
print v(xlna.outs) v(rfout)
ac lin 66 863e6 928e6
wrdata ac_full.dat v(src) v(rfin) v(rfout)

* LOW GAIN
* One run holds both modes, so the step sees one mismatch draw.
alterparam gain_level=0
reset
op
print v(xlna.outs) v(rfout)
ac lin 66 863e6 928e6
wrdata ac_low.dat v(src) v(rfin) v(rfout)
.endc
.end
