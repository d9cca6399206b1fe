* PLAIT model_noise: noise figure of the Verilog-A model at 915 MHz

.include ../model/plait_model.spice
.include model_harness.inc
.param vdd=1.8 iref=100u trim_code=4
.options sparse

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin 3 905e6 925e6
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
