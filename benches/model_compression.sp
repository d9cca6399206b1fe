* PLAIT model_compression: gain of one 915 MHz tone on the Verilog-A model

.include ../model/plait_model.spice
.include model_harness.inc
.param vdd=1.8 iref=100u trim_code=4
.param tone_amplitude=200m window_start=300n window_length=200n
.csparam window_start={window_start}
.csparam window_stop={window_start+window_length}
.options reltol=1e-4 method=gear

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
vtone src 0 dc 0 sin(0 {tone_amplitude} 915e6)
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&window_stop $&window_start 10p
wrdata compression.dat v(src) v(rfout)
.endc
.end
