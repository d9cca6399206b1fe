* PLAIT trim_pins: M1's current against the voltage of one trim pin

.include ../spice/plait_lna.spice
.param vdd=1.8 iref=100u trim_code=4
.csparam supply={vdd}

vdd vdd 0 {vdd}
iref vdd iref {iref}

* COIL, MACRO, PORT AND MIXER PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 en gain plait_lna
xport rfout vdd 0 mixer_port
rsrc rfin 0 50

* TRIM PINS
* Code 4 for the operating point, then each sweep moves one pin with the other two low.
vtrim2 trim2 0 dc {vdd}
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
ven en 0 dc {vdd}
vgain gain 0 dc {vdd}

.control
set num_threads=1
op
let iref_v = v(iref)
let rfin_v = v(rfin)
let rfout_v = v(rfout)
print iref_v rfin_v rfout_v

* TRIM2, CODE 0 TO 4
dc vtrim2 0 $&supply 5m
* M1's current returns through the coil, its loss and the port, so the step is read from the level of RFIN.
let step = (v(rfin) - v(rfin)[0]) / (v(rfin)[length(v(rfin)) - 1] - v(rfin)[0])
meas dc trim2_low_v when step=0.01
meas dc trim2_half_v when step=0.5
meas dc trim2_high_v when step=0.99
print trim2_low_v trim2_half_v trim2_high_v

* TRIM0, CODE 0 TO 1
alter vtrim2 dc = 0
dc vtrim0 0 $&supply 5m
let step = (v(rfin) - v(rfin)[0]) / (v(rfin)[length(v(rfin)) - 1] - v(rfin)[0])
meas dc trim0_low_v when step=0.01
meas dc trim0_half_v when step=0.5
meas dc trim0_high_v when step=0.99
print trim0_low_v trim0_half_v trim0_high_v
.endc
.end
