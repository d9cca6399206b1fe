* PLAIT sleep: supply and bench current with EN low

.include ../spice/plait_lna.spice
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}

* TRIM AND MODE PINS
etrim2 trim2 0 vdd 0 {floor(trim_code/4)}
etrim1 trim1 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
etrim0 trim0 0 vdd 0 {trim_code-2*floor(trim_code/2)}
ven en 0 0
egain gain 0 vdd 0 1

.include bench_current.inc

* COIL, MACRO, MIXER PORT AND PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 en gain plait_lna
xport rfout vdd 0 mixer_port
rsrc rfin 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 200n 100n
linearize i(vdd) i(vpin) v(rfout)
let i_vdd = i(vdd)
let i_iref = i(vpin)
wrdata sleep.dat i_vdd i_iref v(rfout)
.endc
.end
