* PLAIT port_ac: admittance of the mixer port at 915 MHz, at the follower's output level

.param vdd=1.8 rfout_level=0.58

vdd vdd 0 {vdd}
vdrive rfout 0 dc {rfout_level} ac 1
xport rfout vdd 0 mixer_port

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 915e6 915e6
let iport = -i(vdrive)
wrdata port_ac.dat iport
.endc
.end
