* PLAIT sweep_m1: drain current of M1 against its source voltage, gate at VG, drain held

.include trim.inc
.param vdd=1.8 iref=100u trim_code=4
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref {iref}

* BLOCKS
* The top level is spelled out so that OUTS is a node of the deck and can be held.
xstage vdd 0 rfin irep vcas outs gain cg_stage
xbias vdd 0 iref trim2 trim1 trim0 en irep vcas vfg vbf bias_gen
xfollower vdd 0 outs rfout vfg vbf vdd follower
xport rfout vdd 0 mixer_port

* SOURCE OF M1
* The coil's 1 ohm beside the port's 50 ohm is the DC load of RFIN, so vsweep at 0 is the operating point.
vsweep sweep 0 dc 0
rsweep sweep rfin 0.98

* NODE ADMITTANCE
* A unit AC current into RFIN gives the admittance of the node and M1 once the 0.98 ohm is taken off.
iprobe 0 rfin dc 0 ac 1

* DRAIN HOLD
* Open while the operating point is found, then a short at that OUTS voltage for the sweep.
vhold hold 0 dc 0
rhold hold outs 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let outs_op = v(outs)
let rfin_op = v(rfin)
let i1_op_ma = 1e3*i(vsweep)
print outs_op rfin_op i1_op_ma
ac lin 367 5e6 1835e6
wrdata sweep_m1_ac.dat v(rfin)
setplot op1
alter vhold dc = $&outs_op
alter rhold resistance = 1e-3
dc vsweep -0.1 0.3 0.5m
let i1 = i(vsweep)
let v1 = -v(rfin)
wrdata sweep_m1.dat v1 i1 v(xstage.d1) v(outs)
.endc
.end
