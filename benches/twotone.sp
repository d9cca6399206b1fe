* PLAIT twotone: IIP3 from 910 and 915 MHz at -30 dBm per tone

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4
.param tone_amplitude=20m window_start=300n window_length=200n
.csparam window_start={window_start}
.csparam window_stop={window_start+window_length}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
* 20 mV open-circuit per tone is 10 mV available, -30 dBm into 50 ohm.
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 910e6)
vtone2 src tone1 dc 0 sin(0 {tone_amplitude} 915e6)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 300 ns settles the bias filters and the follower coupling, and 200 ns holds whole periods of every tone and product.
* Deeper IM3 at lower tones needs a later window_start.
* Steps of at most 5 ps, written as they fall, since the measurement resamples them more finely than linearize does.
tran 10p $&window_stop $&window_start 5p
wrdata twotone.dat v(src) v(rfout) v(xlna.outs) v(xlna.xstage.d1) v(rfin)
.endc
.end
