v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: 64 fingers of 5 um, L=0.15, g1 of 26 mS at 1.31 mA at tt, code 4. Kept at 320 um after a trial at 480 and 640 um, where the null is shallow and NF worse} 40 -140 0 0 0.2 0.2 {}
T {M2: same fingers as M1, a cascode that shields the drain of M1 from the load swing} 40 -260 0 0 0.2 0.2 {}
T {RL: two 5.73 um strips in parallel, 550 ohm, wide for 1 mA and low 4 Rs/RL noise} 440 -360 0 0 0.2 0.2 {}
T {CG1: 10.8 pF, 16 ohm at 915 MHz, holds the gate of M1 at AC ground} 440 -20 0 0 0.2 0.2 {}
T {CG2: 3.6 pF bypass at the cascode gate} 440 -200 0 0 0.2 0.2 {}
T {M3, M4: replica of M1 and M2, 4 fingers of the same 5 um and L, drawn in their rows, so M1 runs at 16 times IREP} 840 -260 0 0 0.2 0.2 {}
T {RS: 2.85 by 0.55 um, 0.39 RL, and 0.55 RL with MS on at tt, sized from the gain at 915 MHz for a 6 dB step at every corner. Short and narrow to keep its body off OUTS} 440 -620 0 0 0.2 0.2 {}
T {MS: 9 fingers of 5 um. GAIN low joins RS to OUTS. At the VDD end for full overdrive. Off, its drain costs about 0.25 dB of full gain, so no wider} 440 -580 0 0 0.2 0.2 {}
T {CS: 0.4 pF across RS gives the low-gain branch the time constant of OUTS, so the step holds from ss to ff, 1.5 dB apart without it} 440 -540 0 0 0.2 0.2 {}
T {RFG: 5.2 kohm, with CG1 a 3 MHz low-pass that keeps the replica's noise off the gate of M1} 840 -20 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=RFIN}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=IREP}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=VCAS}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=OUTS}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=GAIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=RFIN}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M2 L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=OUTS}
C {lab_pin.sym} -20 -220 0 0 {name=l6 lab=VCAS}
C {lab_pin.sym} 20 -190 0 1 {name=l7 lab=D1}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -340 0 0 {name=RL W=5.73 L=18.1 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 400 -370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 400 -310 0 1 {name=l10 lab=OUTS}
C {lab_pin.sym} 380 -340 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -40 0 0 {name=CG1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 400 -70 0 1 {name=l12 lab=VG}
C {lab_pin.sym} 400 -10 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -180 0 0 {name=CG2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l14 lab=VCAS}
C {lab_pin.sym} 400 -150 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=l16 lab=IREP}
C {lab_pin.sym} 780 -220 0 0 {name=l17 lab=VCAS}
C {lab_pin.sym} 820 -190 0 1 {name=l18 lab=N34}
C {lab_pin.sym} 820 -220 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l20 lab=N34}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=IREP}
C {lab_pin.sym} 820 -70 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -40 0 0 {name=RFG W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -70 0 1 {name=l24 lab=IREP}
C {lab_pin.sym} 800 -10 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 780 -40 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -340 0 0 {name=RS W=2.85 L=0.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -370 0 1 {name=l27 lab=SW}
C {lab_pin.sym} 560 -310 0 1 {name=l28 lab=OUTS}
C {lab_pin.sym} 540 -340 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -460 0 0 {name=MS L=0.15 W=45 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -490 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 540 -460 0 0 {name=l31 lab=GAIN}
C {lab_pin.sym} 580 -430 0 1 {name=l32 lab=SW}
C {lab_pin.sym} 580 -460 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -340 0 0 {name=CS model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -370 0 1 {name=l34 lab=SW}
C {lab_pin.sym} 680 -310 0 1 {name=l35 lab=OUTS}
