* PLAIT stability: mu from S-parameters between the port and RFOUT

.include ../spice/plait_lna.spice
.include harness.inc
.param vdd=1.8 iref=100u trim_code=4

vdd vdd 0 {vdd}
iref vdd iref {iref}

* PORTS THROUGH DC BLOCKS
* The coil and the follower set the DC at both ends, so the ports carry no bias current.
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 1u
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 p2 rfout 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let index = vector(1)
let i_port1 = i(vport1)
let i_port2 = i(vport2)
setscale index
wrdata stability_dc.dat i_port1 i_port2
sp dec 40 100e6 10e9
wrdata stability.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
