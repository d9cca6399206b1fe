* PLAIT twotone_cascode: M1 and M2 alone between the port and a held OUTS, for design runs

.param vg=0.733 vcas=1.052 vouts=1.08 load=1e-3 vd1=0.31 d1_hold=1e12 d1_extra=0
.param tone_amplitude=6.3246m window_start=300n window_length=200n
.csparam window_start={window_start}
.csparam window_stop={window_start+window_length}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

* TWO-TONE PATH
* M1 and M2 as drawn in cg_stage, with ideal gate biases, D1 held only when d1_hold is small.
* d1_extra adds capacitance at D1 in the two-tone path only, to show what D1's own capacitance does.
* OUTS is held at vouts through load, so a load of 549 ohm from 1.8 V stands in for RL.
xcoil rfin 0 input_coil
xm1 d1m vg rfin 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vm1 d1 d1m 0
xm2 outs vcas d1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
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
xm2s outss vcas d1s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rd1s d1s d1hold {d1_hold}
rload_sweep supply outss {load}
vsweep sweep 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i1_op_ma = 1e3*i(vm1)
let d1_op = v(d1)
print i1_op_ma d1_op
ac lin 367 5e6 1835e6
wrdata node_ac.dat v(rfin)
dc vsweep -0.05 0.05 0.5m
let v1 = -v(sweep)
let i1 = i(vm1s)
wrdata source_sweep.dat v1 i1
tran 10p $&window_stop $&window_start 5p
wrdata twotone_cascode.dat v(src) i(vm1) i(vouts) v(d1) v(rfin) v(outs)
.endc
.end
