v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CC: 3.6 pF, about 10 times the gate load of M5; a larger CC moves the coupling corner and its settling into the benches' windows} 40 -380 0 0 0.2 0.2 {}
T {RFG: 19 kohm, sets the coupling corner near 2 MHz and keeps its noise off the gate} 440 -380 0 0 0.2 0.2 {}
T {M5: 40 fingers of 5 um at 4.9 mA, 1/gm near 17 ohm against the mixer port; wider only loads OUTS and adds noise} 40 -140 0 0 0.2 0.2 {}
T {M6: 100 fingers of 5 um at L=1 for 4.9 mA, so the mixer port's current is a small share of the bias; L=1 lowers gm and the sink's noise, VDSAT 0.27 V at ss_hot} 40 -20 0 0 0.2 0.2 {}
T {CB: 3.6 pF at the sink gate, filters the bias noise with the resistor in bias_gen} 440 -20 0 0 0.2 0.2 {}
T {MEC: 1 finger of 2 um across CC, on while EN is low, so CC holds about 0 V in power-down, near the 0.6 V or less it holds when on,
and OUTS's fall at wake-up leaves FG above VSS. M5 then lifts RFOUT to about VDD - 0.3 V in power-down.
Wider puts more charge on OUTS as it lets go at EN's edge, narrower lets FG pass VDD when EN falls. It costs 0.03 dB of gain} 840 -380 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=OUTS}
C {opin.sym} -300 -310 0 0 {name=p4 lab=RFOUT}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=VFG}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=VBF}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -320 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -350 0 1 {name=l1 lab=OUTS}
C {lab_pin.sym} 0 -290 0 1 {name=l2 lab=FG}
C {sky130_fd_pr/res_high_po.sym} 400 -320 0 0 {name=RFG W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -350 0 1 {name=l3 lab=VFG}
C {lab_pin.sym} 400 -290 0 1 {name=l4 lab=FG}
C {lab_pin.sym} 380 -320 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M5 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l7 lab=FG}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=RFOUT}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M6 L=1 W=500 nf=100 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l10 lab=RFOUT}
C {lab_pin.sym} -20 -60 0 0 {name=l11 lab=VBF}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 1 {name=l14 lab=VBF}
C {lab_pin.sym} 400 -30 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MEC L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l16 lab=OUTS}
C {lab_pin.sym} 780 -320 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 820 -290 0 1 {name=l18 lab=FG}
C {lab_pin.sym} 820 -320 0 1 {name=l19 lab=VDD}
