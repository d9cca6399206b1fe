* PLAIT function: one tone through the whole circuit from power-up

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 100n {iref})

* PORT
vtone src 0 dc 0 sin(0 20m 915e6)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The bias filters and the follower coupling settle within 500 ns of the ramp.
tran 10p 800n 600n 10p
linearize v(src) v(rfout)
wrdata function.dat v(src) v(rfout)
.endc
.end
