* PLAIT idle: supply current with no signal

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
* The bench current has its own supply, so both sources are counted once.
vbench bench 0 {vdd}
iref bench iref {iref}

* PORT
rsrc rfin 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u 800n
linearize i(vdd) i(vbench)
let i_vdd = i(vdd)
let i_iref = i(vbench)
wrdata idle.dat i_vdd i_iref
.endc
.end
