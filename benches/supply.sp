* PLAIT supply: DC shift of RFOUT for 100 mV more supply

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4 supply_step=0

vdd vdd 0 {vdd+supply_step}
iref vdd iref {iref}

* PORT
rsrc src rfin 50
vsrc src 0 dc 0

.control
set num_threads=1
op
let rfout_v = v(rfout)
print rfout_v
set rfout_low = "$&rfout_v"

* Both operating points in one run, so the step sees the same devices.
alterparam supply_step=0.1
reset
op
let rfout_shift_mv = 1e3*abs(v(rfout) - $rfout_low)
print rfout_shift_mv
.endc
.end
