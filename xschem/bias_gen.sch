v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE
RR: 1.9 kohm at IREF, about 0.2 V, so the cascodes sit just above the saturation of the mirror
MN0, MC0: 16 units of 4 fingers of 2 um, L=2 for matching, carry IREF of 100 uA} 0 -1160 0 0 0.2 0.2 {}
T {TRIMMED LEGS
Unit of 4 fingers of 2 um at 6.25 uA. The base leg of 10 units and legs of 1, 2 and 4 units give 10 + code units,
7 % steps about code 4, which sets M1 to 1.31 mA at tt, where NF at ss_hot is 5.17 dB (5.46 dB on the core's rc extraction).
Code 7 (1.57 mA at ss_hot) bounds the step, M2 keeping about 40 mV above its VDSAT at the two-tone trough at ss_hot on the schematic.
Multi-finger devices are used from 4 fingers up, where the models scale with the finger count.
MS1, MS2, MS4: trim switches in the drains, as wide as their legs} 0 -900 0 0 0.2 0.2 {}
T {REPLICA FEED
MP0, MP1: 68 and 64 fingers of 2 um, L=1, the 17 to 16 mirror in multiples of 4 fingers, so a code step is 0.088 mA in M1,
whose output IREP feeds the replica M3 and M4 drawn beside M1 and M2 in cg_stage.
MQ4: 4 fingers of the same 2 um on PT, 5.2 uA at code 4 into the VCAS replica} 0 -560 0 0 0.2 0.2 {}
T {FIXED LEG AND GENERATORS
MNF, MCF: 8 units, 50 uA into the diode MQ0 (32 fingers of 2 um, L=1)
MQ1: 12 fingers, 18.8 uA from the fixed leg beside MQ4, so VCAS follows M2's VGS over the codes
MCR on RCR: 4 fingers of M2's 5 um at 24 uA, RCR 30.8 um so M1 keeps about 0.3 V of VDS and M2 takes the rest
MNV, MCV: 4 units, 25 uA into MQ5, a diode of 128 fingers of 2 um at L=2 for MQ2 alone
MQ2: 256 fingers of 2 um at L=2, 50 uA at a VDSAT of 0.07 to 0.1 V, since VFGR sits within 0.2 V of VDD at 1.62 V
MFR on RFR: 4 fingers of M5's 5 um at 50 uA, RFR 20.7 um
RFV: 273 um from VDD to NFR, 7 % of NFR from VDD and a smaller share of RFOUT from RFR's corner spread, so RFOUT stays
0.47 to 0.51 V at the four corners and 0.39 to 0.60 V at the crossings, with MQ2 at least 85 mV above VDSAT at 1.62 V. RFOUT moves 11 to 16 mV for 100 mV of VDD
MQ3 into MBR: 128 fingers of 2 um, 200 uA into 4 fingers of M6's 5 um at L=1, so M6 carries 4.8 mA
RC FILTERS
RFC, RFF, RFB: 5.2 kohm each, with the MIM at each gate the corners are about 8.5 MHz at VCAS and VBF and 17 MHz at VFG} 0 -280 0 0 0.2 0.2 {}
T {POWER-DOWN
MIP, MIN: the inverter that makes ENB from EN
MEI: series switch of the IREF path, 8 fingers of 5 um at L=0.5, its well on IREF so the pin needs no body effect to turn it on.
L=0.5 keeps its leakage in power-down under 10 nA at ff_hot, and the pin sits at 1.05 to 1.27 V over the corners
With EN low it opens, so no bench current flows, and the pin rises to what its source allows
MEN: holds NB at VSS, so every nfet leg stops
MUT, MUF, MUV: pull PT, PF and PV to VDD, so every pfet mirror stops
MDR, MDB: pull IREP and VBF to VSS, so M1, M3 and M6 have their gates at VSS
MDC: pulls VCAS to VSS, 0.42 um wide at L=2 so that VCAS falls over about 100 ns. M2 then lets go after M1, and OUTS rises
slowly enough for the follower's MEC to keep FG with it, so FG stays under VDD at 1.98 V when EN falls
VFG has no switch. The follower's MEC takes FG to VDD with OUTS, and VFG follows through RFG
MEF: opens RFR, which would draw 29 uA at tt from FG through RFG, RFF and MFR. 4 fingers of 5 um, 2 to 3.5 mV across it when on
MER: opens RFV, which would draw 11 uA through RFR in power-down
The other switches are minimum length and 1 or 2 um wide, since each only charges a gate or a filter MIM within 1 us,
and none is in the signal path} 0 -1500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1140 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -1110 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -400 -1080 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -1050 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} -500 -1050 0 0 {name=p11 lab=EN}
C {opin.sym} -400 -1020 0 0 {name=p7 lab=IREP}
C {opin.sym} -400 -990 0 0 {name=p8 lab=VCAS}
C {opin.sym} -400 -960 0 0 {name=p9 lab=VFG}
C {opin.sym} -400 -930 0 0 {name=p10 lab=VBF}
C {sky130_fd_pr/res_high_po.sym} 800 -1100 0 0 {name=RR W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1130 0 1 {name=l1 lab=IREFI}
C {lab_pin.sym} 800 -1070 0 1 {name=l2 lab=NB}
C {lab_pin.sym} 780 -1100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MN0 L=2 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l4 lab=NC}
C {lab_pin.sym} 980 -1000 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 1020 -970 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1020 -1000 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1120 0 0 {name=MC0 L=0.5 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1150 0 1 {name=l8 lab=NB}
C {lab_pin.sym} 980 -1120 0 0 {name=l9 lab=IREFI}
C {lab_pin.sym} 1020 -1090 0 1 {name=l10 lab=NC}
C {lab_pin.sym} 1020 -1120 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -1000 0 0 {name=MNB L=2 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1030 0 1 {name=l12 lab=NCB}
C {lab_pin.sym} 1230 -1000 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1270 -970 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1270 -1000 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -1120 0 0 {name=MCB L=0.5 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1150 0 1 {name=l16 lab=PT}
C {lab_pin.sym} 1230 -1120 0 0 {name=l17 lab=IREFI}
C {lab_pin.sym} 1270 -1090 0 1 {name=l18 lab=NCB}
C {lab_pin.sym} 1270 -1120 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MN1 L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l20 lab=NC1}
C {lab_pin.sym} 1480 -1000 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1520 -970 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 -1000 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1120 0 0 {name=MC1 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1150 0 1 {name=l24 lab=ND1}
C {lab_pin.sym} 1480 -1120 0 0 {name=l25 lab=IREFI}
C {lab_pin.sym} 1520 -1090 0 1 {name=l26 lab=NC1}
C {lab_pin.sym} 1520 -1120 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1240 0 0 {name=MS1 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1270 0 1 {name=l28 lab=PT}
C {lab_pin.sym} 1480 -1240 0 0 {name=l29 lab=TRIM0}
C {lab_pin.sym} 1520 -1210 0 1 {name=l30 lab=ND1}
C {lab_pin.sym} 1520 -1240 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -1000 0 0 {name=MN2 L=2 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -1030 0 1 {name=l32 lab=NC2}
C {lab_pin.sym} 1730 -1000 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 1770 -970 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1770 -1000 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -1120 0 0 {name=MC2 L=0.5 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -1150 0 1 {name=l36 lab=ND2}
C {lab_pin.sym} 1730 -1120 0 0 {name=l37 lab=IREFI}
C {lab_pin.sym} 1770 -1090 0 1 {name=l38 lab=NC2}
C {lab_pin.sym} 1770 -1120 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -1240 0 0 {name=MS2 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -1270 0 1 {name=l40 lab=PT}
C {lab_pin.sym} 1730 -1240 0 0 {name=l41 lab=TRIM1}
C {lab_pin.sym} 1770 -1210 0 1 {name=l42 lab=ND2}
C {lab_pin.sym} 1770 -1240 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1000 0 0 {name=MN4 L=2 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l44 lab=NC4}
C {lab_pin.sym} 1980 -1000 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 2020 -970 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2020 -1000 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1120 0 0 {name=MC4 L=0.5 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1150 0 1 {name=l48 lab=ND4}
C {lab_pin.sym} 1980 -1120 0 0 {name=l49 lab=IREFI}
C {lab_pin.sym} 2020 -1090 0 1 {name=l50 lab=NC4}
C {lab_pin.sym} 2020 -1120 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1240 0 0 {name=MS4 L=0.15 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1270 0 1 {name=l52 lab=PT}
C {lab_pin.sym} 1980 -1240 0 0 {name=l53 lab=TRIM2}
C {lab_pin.sym} 2020 -1210 0 1 {name=l54 lab=ND4}
C {lab_pin.sym} 2020 -1240 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP0 L=1 W=136 nf=68 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l57 lab=PT}
C {lab_pin.sym} 1020 -670 0 1 {name=l58 lab=PT}
C {lab_pin.sym} 1020 -700 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -700 0 0 {name=MP1 L=1 W=128 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -730 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1230 -700 0 0 {name=l61 lab=PT}
C {lab_pin.sym} 1270 -670 0 1 {name=l62 lab=IREP}
C {lab_pin.sym} 1270 -700 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNF L=2 W=64 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l72 lab=NCF}
C {lab_pin.sym} 980 -300 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 1020 -270 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MCF L=0.5 W=64 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l76 lab=PF}
C {lab_pin.sym} 980 -420 0 0 {name=l77 lab=IREFI}
C {lab_pin.sym} 1020 -390 0 1 {name=l78 lab=NCF}
C {lab_pin.sym} 1020 -420 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -420 0 0 {name=MQ0 L=1 W=64 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -450 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1230 -420 0 0 {name=l81 lab=PF}
C {lab_pin.sym} 1270 -390 0 1 {name=l82 lab=PF}
C {lab_pin.sym} 1270 -420 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=MQ1 L=1 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1480 -420 0 0 {name=l85 lab=PF}
C {lab_pin.sym} 1520 -390 0 1 {name=l86 lab=VCASR}
C {lab_pin.sym} 1520 -420 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -540 0 0 {name=MQ4 L=1 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1480 -540 0 0 {name=l129 lab=PT}
C {lab_pin.sym} 1520 -510 0 1 {name=l130 lab=VCASR}
C {lab_pin.sym} 1520 -540 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -420 0 0 {name=MQ2 L=2 W=512 nf=256 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -450 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1730 -420 0 0 {name=l89 lab=PV}
C {lab_pin.sym} 1770 -390 0 1 {name=l90 lab=VFGR}
C {lab_pin.sym} 1770 -420 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -420 0 0 {name=MQ3 L=1 W=256 nf=128 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 -420 0 0 {name=l93 lab=PF}
C {lab_pin.sym} 2020 -390 0 1 {name=l94 lab=VBFR}
C {lab_pin.sym} 2020 -420 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MCR L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l96 lab=VCASR}
C {lab_pin.sym} 1480 -300 0 0 {name=l97 lab=VCASR}
C {lab_pin.sym} 1520 -270 0 1 {name=l98 lab=NCR}
C {lab_pin.sym} 1520 -300 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -180 0 0 {name=RCR W=0.69 L=30.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -210 0 1 {name=l100 lab=NCR}
C {lab_pin.sym} 1500 -150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1480 -180 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -300 0 0 {name=MFR L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l103 lab=VFGR}
C {lab_pin.sym} 1730 -300 0 0 {name=l104 lab=VFGR}
C {lab_pin.sym} 1770 -270 0 1 {name=l105 lab=NFR}
C {lab_pin.sym} 1770 -300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1750 -180 0 0 {name=RFR W=0.69 L=20.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -210 0 1 {name=l107 lab=NFR}
C {lab_pin.sym} 1750 -150 0 1 {name=l108 lab=NFS}
C {lab_pin.sym} 1730 -180 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MBR L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l110 lab=VBFR}
C {lab_pin.sym} 1980 -300 0 0 {name=l111 lab=VBFR}
C {lab_pin.sym} 2020 -270 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -700 0 0 {name=RFC W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -730 0 1 {name=l117 lab=VCASR}
C {lab_pin.sym} 2500 -670 0 1 {name=l118 lab=VCAS}
C {lab_pin.sym} 2480 -700 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -420 0 0 {name=RFF W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -450 0 1 {name=l120 lab=VFGR}
C {lab_pin.sym} 2300 -390 0 1 {name=l121 lab=VFG}
C {lab_pin.sym} 2280 -420 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -420 0 0 {name=CFF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -450 0 1 {name=l123 lab=VFG}
C {lab_pin.sym} 2500 -390 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -180 0 0 {name=RFB W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -210 0 1 {name=l125 lab=VBFR}
C {lab_pin.sym} 2300 -150 0 1 {name=l126 lab=VBF}
C {lab_pin.sym} 2280 -180 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1850 -180 0 0 {name=RFV W=0.69 L=273 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 -210 0 1 {name=l200 lab=NFV}
C {lab_pin.sym} 1850 -150 0 1 {name=l201 lab=NFR}
C {lab_pin.sym} 1830 -180 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -1000 0 0 {name=MNV L=2 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -1030 0 1 {name=l210 lab=NCV}
C {lab_pin.sym} 2230 -1000 0 0 {name=l211 lab=NB}
C {lab_pin.sym} 2270 -970 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 2270 -1000 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -1120 0 0 {name=MCV L=0.5 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -1150 0 1 {name=l214 lab=PV}
C {lab_pin.sym} 2230 -1120 0 0 {name=l215 lab=IREFI}
C {lab_pin.sym} 2270 -1090 0 1 {name=l216 lab=NCV}
C {lab_pin.sym} 2270 -1120 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -540 0 0 {name=MQ5 L=2 W=256 nf=128 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -570 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 1730 -540 0 0 {name=l219 lab=PV}
C {lab_pin.sym} 1770 -510 0 1 {name=l220 lab=PV}
C {lab_pin.sym} 1770 -540 0 1 {name=l221 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1300 0 0 {name=MEI L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1330 0 1 {name=l301 lab=IREF}
C {lab_pin.sym} 580 -1300 0 0 {name=l302 lab=ENB}
C {lab_pin.sym} 620 -1270 0 1 {name=l303 lab=IREFI}
C {lab_pin.sym} 620 -1300 0 1 {name=l304 lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1300 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1330 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 280 -1300 0 0 {name=l306 lab=EN}
C {lab_pin.sym} 320 -1270 0 1 {name=l307 lab=ENB}
C {lab_pin.sym} 320 -1300 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1180 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1210 0 1 {name=l309 lab=ENB}
C {lab_pin.sym} 280 -1180 0 0 {name=l310 lab=EN}
C {lab_pin.sym} 320 -1150 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 320 -1180 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1300 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 1 {name=l313 lab=NB}
C {lab_pin.sym} 780 -1300 0 0 {name=l314 lab=ENB}
C {lab_pin.sym} 820 -1270 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 820 -1300 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1300 0 0 {name=MUT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -1330 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 2480 -1300 0 0 {name=l318 lab=EN}
C {lab_pin.sym} 2520 -1270 0 1 {name=l319 lab=PT}
C {lab_pin.sym} 2520 -1300 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1300 0 0 {name=MUF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1330 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2680 -1300 0 0 {name=l322 lab=EN}
C {lab_pin.sym} 2720 -1270 0 1 {name=l323 lab=PF}
C {lab_pin.sym} 2720 -1300 0 1 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1300 0 0 {name=MUV L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1330 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 2880 -1300 0 0 {name=l326 lab=EN}
C {lab_pin.sym} 2920 -1270 0 1 {name=l327 lab=PV}
C {lab_pin.sym} 2920 -1300 0 1 {name=l328 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MER L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l330 lab=ENB}
C {lab_pin.sym} 2120 -70 0 1 {name=l331 lab=NFV}
C {lab_pin.sym} 2120 -100 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1000 0 0 {name=MDR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 1 {name=l333 lab=IREP}
C {lab_pin.sym} 2680 -1000 0 0 {name=l334 lab=ENB}
C {lab_pin.sym} 2720 -970 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 2720 -1000 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1000 0 0 {name=MDC L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1030 0 1 {name=l337 lab=VCAS}
C {lab_pin.sym} 2880 -1000 0 0 {name=l338 lab=ENB}
C {lab_pin.sym} 2920 -970 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2920 -1000 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -800 0 0 {name=MDB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l345 lab=VBF}
C {lab_pin.sym} 2880 -800 0 0 {name=l346 lab=ENB}
C {lab_pin.sym} 2920 -770 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2920 -800 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -60 0 0 {name=MEF L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -90 0 1 {name=l349 lab=NFS}
C {lab_pin.sym} 1730 -60 0 0 {name=l350 lab=EN}
C {lab_pin.sym} 1770 -30 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 1770 -60 0 1 {name=l352 lab=VSS}
