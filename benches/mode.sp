* PLAIT mode: power-down, power-up and gain steps under a 915 MHz tone

.include ../spice/plait_lna.spice
.param vdd=1.8 iref=100u trim_code=4
* Power-down lasts 400 ns, full gain after EN 900 ns and each GAIN level 600 ns. A figure is read up to its
* segment's length less two windows, and one that has not settled by then fails the run.
.param time_off=40n time_on=440n time_low=1340n time_high=1940n
.options method=gear

vdd vdd 0 {vdd}

* TRIM PINS
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}

* MODE PINS
* EN falls and rises, then GAIN falls and rises, each with a 1 ns edge.
ven en 0 pwl(0 {vdd} {time_off} {vdd} {time_off+1n} 0 {time_on} 0 {time_on+1n} {vdd})
vgain gain 0 pwl(0 {vdd} {time_low} {vdd} {time_low+1n} 0 {time_high} 0 {time_high+1n} {vdd})

.include bench_current.inc

* PORT
vtone src 0 dc 0 sin(0 20m 915e6)
rsrc src rfin 50

* COIL, MACRO AND MIXER PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 en gain plait_lna
xport rfout vdd 0 mixer_port

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Steps of 40 ps read the gain about 0.1 dB under 20 ps and every settling time the same, in half the time.
tran 40p 2540n 0 40p
* GATE TERMINALS
* The signal path's devices and bias_gen's devices on its outputs, for their gate-source and gate-drain voltages.
linearize v(src) v(rfout) v(en) v(gain) i(vdd) i(vpin) v(vdd) v(rfin) v(xlna.outs) v(xlna.irep) v(xlna.vcas) v(xlna.vbf)
+ v(xlna.xstage.vg) v(xlna.xstage.d1) v(xlna.xstage.n34) v(xlna.xstage.sw) v(xlna.xfollower.fg)
+ v(xlna.xbias.pt) v(xlna.xbias.enb) v(xlna.xbias.pf) v(xlna.xbias.pv) v(xlna.xbias.vcasr) v(xlna.xbias.ncr)
+ v(xlna.xbias.vfgr) v(xlna.xbias.nfr) v(xlna.xbias.nfs) v(xlna.xbias.vbfr)
let i_vdd = i(vdd)
let i_iref = i(vpin)
wrdata mode.dat v(src) v(rfout) v(en) v(gain) i_vdd i_iref v(vdd) v(rfin) v(xlna.outs) v(xlna.irep) v(xlna.vcas) v(xlna.vbf)
+ v(xlna.xstage.vg) v(xlna.xstage.d1) v(xlna.xstage.n34) v(xlna.xstage.sw) v(xlna.xfollower.fg)
+ v(xlna.xbias.pt) v(xlna.xbias.enb) v(xlna.xbias.pf) v(xlna.xbias.pv) v(xlna.xbias.vcasr) v(xlna.xbias.ncr)
+ v(xlna.xbias.vfgr) v(xlna.xbias.nfr) v(xlna.xbias.nfs) v(xlna.xbias.vbfr)
.endc
.end
