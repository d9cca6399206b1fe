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
7 % steps about code 4, which sets M1 to 1.32 mA at tt, where NF at ss_hot is 5.0 dB.
Code 7 (1.55 mA at ss_hot) keeps M2 57 mV above its VDSAT at the two-tone trough at ss_hot.
Multi-finger devices are used from 4 fingers up, where the models scale with the finger count.
MS1, MS2, MS4: trim switches in the drains, as wide as their legs} 0 -900 0 0 0.2 0.2 {}
T {REPLICA FEED
MP0, MP1: 17 and 16 fingers of 4 um, L=1, a 16 to 17 mirror with 0.9 V of headroom at 1.62 V, so a code step is 0.088 mA in M1,
whose output IREP feeds the replica M3 and M4 drawn beside M1 and M2 in cg_stage} 0 -560 0 0 0.2 0.2 {}
T {FIXED LEG AND GENERATORS
MNF, MCF: 8 units, 50 uA for VCAS, VFG and VBF
MQ1, MQ4: 18.8 uA from the fixed leg and 5.2 uA from the trimmed one at code 4, so VCAS follows M2's VGS over the codes
MCR on RCR: cascode replica, M1 keeps about 0.3 V of VDS and M2 takes the rest of the drop
MFR on RFR: follower replica, RFOUT near 0.57 V at tt, 0.54 to 0.58 V over the corners, high for the headroom of M6
MBR: 1 finger of the sink at L=1, 50 uA for 4.9 mA in the 100 fingers of M6
RC FILTERS
RFC, RFF, RFB: 5.2 kohm each, with the MIM at each gate the corners are 1 to 10 MHz} 0 -280 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 800 -1130 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 800 -1070 0 1 {name=l2 lab=NB}
C {lab_pin.sym} 780 -1100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MN0 L=2 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l4 lab=NC}
C {lab_pin.sym} 980 -1000 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 1020 -970 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1020 -1000 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1120 0 0 {name=MC0 L=0.5 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1150 0 1 {name=l8 lab=NB}
C {lab_pin.sym} 980 -1120 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 1020 -1090 0 1 {name=l10 lab=NC}
C {lab_pin.sym} 1020 -1120 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -1000 0 0 {name=MNB L=2 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1030 0 1 {name=l12 lab=NCB}
C {lab_pin.sym} 1230 -1000 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 1270 -970 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1270 -1000 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -1120 0 0 {name=MCB L=0.5 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1150 0 1 {name=l16 lab=PT}
C {lab_pin.sym} 1230 -1120 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 1270 -1090 0 1 {name=l18 lab=NCB}
C {lab_pin.sym} 1270 -1120 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MN1 L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l20 lab=NC1}
C {lab_pin.sym} 1480 -1000 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1520 -970 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1520 -1000 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1120 0 0 {name=MC1 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1150 0 1 {name=l24 lab=ND1}
C {lab_pin.sym} 1480 -1120 0 0 {name=l25 lab=IREF}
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
C {lab_pin.sym} 1730 -1120 0 0 {name=l37 lab=IREF}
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
C {lab_pin.sym} 1980 -1120 0 0 {name=l49 lab=IREF}
C {lab_pin.sym} 2020 -1090 0 1 {name=l50 lab=NC4}
C {lab_pin.sym} 2020 -1120 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1240 0 0 {name=MS4 L=0.15 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1270 0 1 {name=l52 lab=PT}
C {lab_pin.sym} 1980 -1240 0 0 {name=l53 lab=TRIM2}
C {lab_pin.sym} 2020 -1210 0 1 {name=l54 lab=ND4}
C {lab_pin.sym} 2020 -1240 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP0 L=1 W=68 nf=17 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 980 -700 0 0 {name=l57 lab=PT}
C {lab_pin.sym} 1020 -670 0 1 {name=l58 lab=PT}
C {lab_pin.sym} 1020 -700 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -700 0 0 {name=MP1 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {lab_pin.sym} 980 -420 0 0 {name=l77 lab=IREF}
C {lab_pin.sym} 1020 -390 0 1 {name=l78 lab=NCF}
C {lab_pin.sym} 1020 -420 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -420 0 0 {name=MQ0 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -450 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1230 -420 0 0 {name=l81 lab=PF}
C {lab_pin.sym} 1270 -390 0 1 {name=l82 lab=PF}
C {lab_pin.sym} 1270 -420 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=MQ1 L=1 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1480 -420 0 0 {name=l85 lab=PF}
C {lab_pin.sym} 1520 -390 0 1 {name=l86 lab=VCASR}
C {lab_pin.sym} 1520 -420 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -540 0 0 {name=MQ4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1480 -540 0 0 {name=l129 lab=PT}
C {lab_pin.sym} 1520 -510 0 1 {name=l130 lab=VCASR}
C {lab_pin.sym} 1520 -540 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -420 0 0 {name=MQ2 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -450 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1730 -420 0 0 {name=l89 lab=PF}
C {lab_pin.sym} 1770 -390 0 1 {name=l90 lab=VFGR}
C {lab_pin.sym} 1770 -420 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -420 0 0 {name=MQ3 L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1980 -420 0 0 {name=l93 lab=PF}
C {lab_pin.sym} 2020 -390 0 1 {name=l94 lab=VBFR}
C {lab_pin.sym} 2020 -420 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MCR L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l96 lab=VCASR}
C {lab_pin.sym} 1480 -300 0 0 {name=l97 lab=VCASR}
C {lab_pin.sym} 1520 -270 0 1 {name=l98 lab=NCR}
C {lab_pin.sym} 1520 -300 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -180 0 0 {name=RCR W=0.69 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -210 0 1 {name=l100 lab=NCR}
C {lab_pin.sym} 1500 -150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1480 -180 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -300 0 0 {name=MFR L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l103 lab=VFGR}
C {lab_pin.sym} 1730 -300 0 0 {name=l104 lab=VFGR}
C {lab_pin.sym} 1770 -270 0 1 {name=l105 lab=NFR}
C {lab_pin.sym} 1770 -300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1750 -180 0 0 {name=RFR W=0.69 L=26.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 -210 0 1 {name=l107 lab=NFR}
C {lab_pin.sym} 1750 -150 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1730 -180 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MBR L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
