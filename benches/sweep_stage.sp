* PLAIT sweep_stage: M1 and M2 against the source of M1 and OUTS, gate of M1 at VG and VCAS from bias_gen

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

* OUTS HOLD
* Open while the operating point is found, then a short that steps OUTS around that voltage.
* Its AC current at each level gives the charge at OUTS against OUTS, with RFIN at AC ground.
vhold hold 0 dc 0 ac 0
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
let vcas_op = v(vcas)
let d1_op = v(xstage.d1)
print vcas_op d1_op
let outs_level_0 = outs_op + -0.1
set outs_level_0 = $&outs_level_0
let outs_level_1 = outs_op + -0.05
set outs_level_1 = $&outs_level_1
let outs_level_2 = outs_op + 0
set outs_level_2 = $&outs_level_2
let outs_level_3 = outs_op + 0.05
set outs_level_3 = $&outs_level_3
let outs_level_4 = outs_op + 0.1
set outs_level_4 = $&outs_level_4
let outs_start = outs_op - 0.2
let outs_stop = outs_op + 0.2
set outs_start = $&outs_start
set outs_stop = $&outs_stop
alter vhold dc = $&outs_op
alter rhold resistance = 1e-3
dc vsweep -0.04 0.04 4m vhold $outs_start $outs_stop 20m
let i1 = i(vsweep)
let v1 = -v(rfin)
wrdata sweep_stage.dat v1 i1 v(xstage.d1) v(outs)
alter @vhold[acmag] = 1
alter vhold dc = $outs_level_0
ac lin 1 915e6 915e6
wrdata outs_charge_0.dat i(vhold)
alter vhold dc = $outs_level_1
ac lin 1 915e6 915e6
wrdata outs_charge_1.dat i(vhold)
alter vhold dc = $outs_level_2
ac lin 1 915e6 915e6
wrdata outs_charge_2.dat i(vhold)
alter vhold dc = $outs_level_3
ac lin 1 915e6 915e6
wrdata outs_charge_3.dat i(vhold)
alter vhold dc = $outs_level_4
ac lin 1 915e6 915e6
wrdata outs_charge_4.dat i(vhold)
.endc
.end
