v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M7: 4 fingers of 3 um with the gate at VDD, about 100 ohm on, as the mixer switch} 40 -140 0 0 0.2 0.2 {}
T {C1: 22.36 um square, 1 pF, the mixer input capacitance} 440 -140 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=RFOUT}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M7 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=RFOUT}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=CAPTOP}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=22.36 L=22.36 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l5 lab=CAPTOP}
C {lab_pin.sym} 400 -70 0 1 {name=l6 lab=VSS}
