.include trim.inc

* COIL, MODEL AND MIXER PORT
xcoil rfin 0 input_coil
xlna vdd 0 rfin rfout iref trim2 trim1 trim0 plait_model
xport rfout vdd 0 mixer_port
