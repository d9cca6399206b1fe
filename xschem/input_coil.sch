v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L1: 60 nH resonates the 0.5 pF at RFIN at 915 MHz and nearly shorts RFIN at 5 MHz} 40 -140 0 0 0.2 0.2 {}
T {RP: Q of 15 at 915 MHz, placed in parallel so the coil's DC drop does not move the bias of M1} 340 -140 0 0 0.2 0.2 {}
T {RS: 1 ohm winding resistance} 40 0 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ind.sym} 0 -100 0 0 {name=L1 value=60n m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=TAP}
C {res.sym} 0 40 0 0 {name=RS value=1 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l3 lab=TAP}
C {lab_pin.sym} 0 70 0 1 {name=l4 lab=VSS}
C {res.sym} 300 -100 0 0 {name=RP value=5174 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=RFIN}
C {lab_pin.sym} 300 -70 0 1 {name=l6 lab=VSS}
