* PLAIT sweep_m5: current of the follower M5 against its gate and RFOUT, each held

.include trim.inc
.param vdd=1.8 iref=100u trim_code=4
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref {iref}

* BLOCKS
* The follower has its own supply, so that source's current is the drain current of M5.
vfollower follower_supply 0 {vdd}
xstage vdd 0 rfin irep vcas outs gain cg_stage
xbias vdd 0 iref trim2 trim1 trim0 en irep vcas vfg vbf bias_gen
xfollower follower_supply 0 outs rfout gate vbf follower_supply follower
xport rfout vdd 0 mixer_port
xcoil rfin 0 input_coil

* GATE OF M5
* Tied to VFG while the operating point is found, then driven by vgate.
rbias vfg gate 1e-3
vgate drive 0 dc 0
rdrive drive gate 1e12

* RFOUT HOLD
vhold hold 0 dc 0
rhold hold rfout 1e12

.control
set num_threads=1
op
let gate_op = v(gate)
let rfout_op = v(rfout)
let i5_op_ma = -1e3*i(vfollower)
print gate_op rfout_op i5_op_ma
let gate_start = gate_op - 0.15
let gate_stop = gate_op + 0.15
let rfout_start = rfout_op - 0.15
let rfout_stop = rfout_op + 0.15
* Control variables outlive the operating point's plot, vectors do not.
set gate_start = $&gate_start
set gate_stop = $&gate_stop
set rfout_start = $&rfout_start
set rfout_stop = $&rfout_stop
alter vgate dc = $&gate_op
alter rdrive resistance = 1e-3
alter rbias resistance = 1e12
alter vhold dc = $&rfout_op
alter rhold resistance = 1e-3
set wr_singlescale
set wr_vecnames

* PLANE SWEEP
* Gate and RFOUT both move, so the polynomial of M5 holds its body effect and gds.
dc vgate $gate_start $gate_stop 10m vhold $rfout_start $rfout_stop 10m
let i5 = -i(vfollower)
let ihold = i(vhold)
wrdata sweep_m5_plane.dat v(gate) v(rfout) i5 ihold
.endc
.end
