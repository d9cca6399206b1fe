* PLAIT noise: noise figure over 863 to 928 MHz against a 290 K port

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4
.options sparse

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORT
* The port resistor is noiseless, so the input-referred noise is what the macro, coil and load add.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 1 MHz grid from 863 MHz holds 915 MHz exactly, where the row reads NF.
noise v(rfout) vsrc lin 66 863e6 928e6
setplot noise1
wrdata noise.dat inoise_spectrum

* CONTRIBUTORS
* A second run over 1 MHz with a summary lists each device's share of the input-referred noise.
noise v(rfout) vsrc lin 2 914.5e6 915.5e6 2
print all
.endc
.end
