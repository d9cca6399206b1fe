* PLAIT model_twotone: the twotone bench on the Verilog-A model

.include ../model/plait_model.spice
.include model_harness.inc
.param vdd=1.8 iref=100u trim_code=4
.param tone_amplitude=20m window_start=300n window_length=200n
.csparam window_start={window_start}
.csparam window_stop={window_start+window_length}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 910e6)
vtone2 src tone1 dc 0 sin(0 {tone_amplitude} 915e6)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&window_stop $&window_start 5p
wrdata twotone.dat v(src) v(rfout) v(xlna.outs) v(rfin)
.endc
.end
