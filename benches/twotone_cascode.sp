* PLAIT twotone_cascode: M1 and M2 alone between the port and a held OUTS, for design runs

.param vg=0.733 vcas=1.052 vouts=1.08 load=1e-3 vd1=0.31 d1_hold=1e12 d1_extra=0 m2_drain=1
.param tone_amplitude=6.3246m window_start=300n window_length=200n
.csparam window_start={window_start}
.csparam window_stop={window_start+window_length}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

* TWO-TONE PATH
* M1 and M2 as drawn in cg_stage, with ideal gate biases, D1 held only when d1_hold is small.
* d1_extra adds capacitance at D1 in the two-tone path only, to show what D1's own capacitance does.
* m2_drain scales the drain junction of every copy of M2, to show what its charge at OUTS does.
* OUTS is held at vouts through load, so a load of 549 ohm from 1.8 V stands in for RL.
xcoil rfin 0 input_coil
xm1 d1m vg rfin 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm1 d1 d1m 0
xm2 outs vcas d1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='m2_drain * int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='m2_drain * 2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vgate vg 0 {vg}
vcascode vcas 0 {vcas}
vouts supply 0 {vouts}
rload supply outs {load}
rd1 d1 d1hold {d1_hold}
cd1 d1 0 {d1_extra}
vd1 d1hold 0 {vd1}

* PORT
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 910e6)
vtone2 src tone1 dc 0 sin(0 {tone_amplitude} 915e6)
rsrc src rfin 50
iprobe 0 rfin dc 0 ac 1

* SOURCE SWEEP COPY
* The same pair with its source on a voltage source gives the DC polynomial at this bias.
xm1s d1sm vg sweep 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm1s d1s d1sm 0
xm2s outss vcas d1s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='m2_drain * int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='m2_drain * 2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rd1s d1s d1hold {d1_hold}
rload_sweep supply outss {load}
vsweep sweep 0 dc 0

* SURFACE COPIES
* M1 and M2 once more with every terminal on a source, swept over their two node voltages around the operating point.
xm1c d1cm vg s1c 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm1c d1c d1cm 0
vs1c s1c 0 0
vd1c d1c 0 0
xm2c o2cm vcas s2c 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='m2_drain * int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='m2_drain * 2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm2c o2c o2cm 0
vs2c s2c 0 0
vo2c o2c 0 0

* NODE PROBES
* A unit AC current into RFIN, D1 and OUTS in turn gives the pair's impedance matrix.
iprobe_d1 0 d1 dc 0 ac 0
iprobe_outs 0 outs dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i1_op_ma = 1e3*i(vm1)
let d1_op = v(d1)
let outs_op = v(outs)
let s1_low = v(rfin) - 20m
let s1_high = v(rfin) + 20m
let d1_low = v(d1) - 20m
let d1_high = v(d1) + 20m
let outs_low = v(outs) - 20m
let outs_high = v(outs) + 20m
print i1_op_ma d1_op outs_op
dc vs1c $&s1_low $&s1_high 1m vd1c $&d1_low $&d1_high 1m
wrdata m1_surface.dat v(s1c) v(d1c) i(vm1c)
setplot op1
dc vs2c $&d1_low $&d1_high 1m vo2c $&outs_low $&outs_high 1m
wrdata m2_surface.dat v(s2c) v(o2c) i(vm2c)
ac lin 367 5e6 1835e6
wrdata node_ac.dat v(rfin)
wrdata impedance_rfin.dat v(rfin) v(d1) v(outs)
alter @iprobe[acmag] = 0
alter @iprobe_d1[acmag] = 1
ac lin 367 5e6 1835e6
wrdata impedance_d1.dat v(rfin) v(d1) v(outs)
alter @iprobe_d1[acmag] = 0
alter @iprobe_outs[acmag] = 1
ac lin 367 5e6 1835e6
wrdata impedance_outs.dat v(rfin) v(d1) v(outs)
alter @iprobe_outs[acmag] = 0
dc vsweep -0.05 0.05 0.5m
let v1 = -v(sweep)
let i1 = i(vm1s)
wrdata source_sweep.dat v1 i1
tran 10p $&window_stop $&window_start 5p
wrdata twotone_cascode.dat v(src) i(vm1) i(vouts) v(d1) v(rfin) v(outs)
.endc
.end
