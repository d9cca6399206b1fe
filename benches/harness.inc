.include trim.inc

* COIL, MACRO AND MIXER PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 en gain plait_lna
xport rfout vdd 0 mixer_port
