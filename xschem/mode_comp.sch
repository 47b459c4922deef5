v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -910 0 0 {name=p3 lab=RUN}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=VIN}
C {ipin.sym} -400 -850 0 0 {name=p5 lab=VREFB}
C {ipin.sym} -400 -820 0 0 {name=p6 lab=IBM}
C {opin.sym} -400 -790 0 0 {name=p7 lab=BUCK}
T {Mode comparator: BUCK is high while VIN is over about 2.2 V, powered only while RUN} -400 -1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -300 0 0 {name=MPR L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VSTOR}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=RUNB}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=RUN}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -100 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l5 lab=RUNB}
C {lab_pin.sym} -180 -70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -220 -100 0 0 {name=l7 lab=RUN}
C {lab_pin.sym} -180 -100 0 1 {name=l8 lab=VSS}
T {VIN divider, units 249.3 um (250 kohm), 12 under Y, 0.4 unit between Y and X,
10 over the RUN switch: 5.6 Mohm, 0.54 uA at 3 V in. Y / VIN = 12/22.4 sets the rising
trip (2.24 V), X / VIN = 12.4/22.4 the falling trip (2.17 V). The switch sits over the taps,
so while RUN is low the taps rest at VSS and rise from below when RUN comes, never
passing through a false buck decision; it sits near the string's middle, so the
slowest settling mode of the string is nearly cancelled.} -400 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 900 0 0 {name=R1
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 870 0 1 {name=l9 lab=D1}
C {lab_pin.sym} -300 930 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -320 900 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 900 0 0 {name=R2
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 870 0 1 {name=l12 lab=D2}
C {lab_pin.sym} -200 930 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -220 900 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 900 0 0 {name=R3
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 870 0 1 {name=l15 lab=D3}
C {lab_pin.sym} -100 930 0 1 {name=l16 lab=D2}
C {lab_pin.sym} -120 900 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=R4
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l18 lab=D4}
C {lab_pin.sym} 0 930 0 1 {name=l19 lab=D3}
C {lab_pin.sym} -20 900 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 900 0 0 {name=R5
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 870 0 1 {name=l21 lab=D5}
C {lab_pin.sym} 100 930 0 1 {name=l22 lab=D4}
C {lab_pin.sym} 80 900 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R6
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 870 0 1 {name=l24 lab=D6}
C {lab_pin.sym} 200 930 0 1 {name=l25 lab=D5}
C {lab_pin.sym} 180 900 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=R7
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 870 0 1 {name=l27 lab=D7}
C {lab_pin.sym} 300 930 0 1 {name=l28 lab=D6}
C {lab_pin.sym} 280 900 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 900 0 0 {name=R8
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l30 lab=D8}
C {lab_pin.sym} 400 930 0 1 {name=l31 lab=D7}
C {lab_pin.sym} 380 900 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 900 0 0 {name=R9
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 870 0 1 {name=l33 lab=D9}
C {lab_pin.sym} 500 930 0 1 {name=l34 lab=D8}
C {lab_pin.sym} 480 900 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 900 0 0 {name=R10
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 1 {name=l36 lab=D10}
C {lab_pin.sym} 600 930 0 1 {name=l37 lab=D9}
C {lab_pin.sym} 580 900 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 900 0 0 {name=R11
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 870 0 1 {name=l39 lab=D11}
C {lab_pin.sym} 700 930 0 1 {name=l40 lab=D10}
C {lab_pin.sym} 680 900 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 900 0 0 {name=R12
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 870 0 1 {name=l42 lab=Y}
C {lab_pin.sym} 800 930 0 1 {name=l43 lab=D11}
C {lab_pin.sym} 780 900 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 900 0 0 {name=RH
L=99.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 870 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1000 930 0 1 {name=l46 lab=Y}
C {lab_pin.sym} 980 900 0 0 {name=l47 lab=VSS}
T {0.4 unit} 1020 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 900 0 0 {name=R13
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 870 0 1 {name=l48 lab=U1}
C {lab_pin.sym} 1300 930 0 1 {name=l49 lab=T}
C {lab_pin.sym} 1280 900 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 900 0 0 {name=R14
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 870 0 1 {name=l51 lab=U2}
C {lab_pin.sym} 1400 930 0 1 {name=l52 lab=U1}
C {lab_pin.sym} 1380 900 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 900 0 0 {name=R15
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 870 0 1 {name=l54 lab=U3}
C {lab_pin.sym} 1500 930 0 1 {name=l55 lab=U2}
C {lab_pin.sym} 1480 900 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 900 0 0 {name=R16
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 870 0 1 {name=l57 lab=U4}
C {lab_pin.sym} 1600 930 0 1 {name=l58 lab=U3}
C {lab_pin.sym} 1580 900 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 900 0 0 {name=R17
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 870 0 1 {name=l60 lab=U5}
C {lab_pin.sym} 1700 930 0 1 {name=l61 lab=U4}
C {lab_pin.sym} 1680 900 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 900 0 0 {name=R18
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 870 0 1 {name=l63 lab=U6}
C {lab_pin.sym} 1800 930 0 1 {name=l64 lab=U5}
C {lab_pin.sym} 1780 900 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 900 0 0 {name=R19
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 870 0 1 {name=l66 lab=U7}
C {lab_pin.sym} 1900 930 0 1 {name=l67 lab=U6}
C {lab_pin.sym} 1880 900 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=R20
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l69 lab=U8}
C {lab_pin.sym} 2000 930 0 1 {name=l70 lab=U7}
C {lab_pin.sym} 1980 900 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 900 0 0 {name=R21
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 870 0 1 {name=l72 lab=U9}
C {lab_pin.sym} 2100 930 0 1 {name=l73 lab=U8}
C {lab_pin.sym} 2080 900 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 900 0 0 {name=R22
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 870 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 2200 930 0 1 {name=l76 lab=U9}
C {lab_pin.sym} 2180 900 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 900 0 0 {name=RD1
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 870 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -500 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -520 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 900 0 0 {name=RD2
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 870 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2400 930 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2380 900 0 0 {name=l83 lab=VSS}
T {end dummies} -540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 700 0 0 {name=MBN L=0.5 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 670 0 1 {name=l84 lab=T}
C {lab_pin.sym} 1170 730 0 1 {name=l85 lab=X}
C {lab_pin.sym} 1130 700 0 0 {name=l86 lab=RUN}
C {lab_pin.sym} 1170 700 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 550 0 0 {name=MBP L=0.5 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 520 0 1 {name=l88 lab=T}
C {lab_pin.sym} 1170 580 0 1 {name=l89 lab=X}
C {lab_pin.sym} 1130 550 0 0 {name=l90 lab=RUNB}
C {lab_pin.sym} 1170 550 0 1 {name=l91 lab=VSTOR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 550 0 0 {name=CT model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 520 0 1 {name=l92 lab=T}
C {lab_pin.sym} 1400 580 0 1 {name=l93 lab=VSS}
T {CT holds the charge that the taps and the
lower string take when RUN closes the switch,
so the taps land near their final value
(28 fF, sized by simulation)} 1440 420 0 0 0.2 0.2 {}
T {RUN switch, under 10 kohm
(0.05 unit) at 1.2 V} 1190 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 700 0 0 {name=MYN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l94 lab=Y}
C {lab_pin.sym} 520 730 0 1 {name=l95 lab=IN}
C {lab_pin.sym} 480 700 0 0 {name=l96 lab=BUCKB}
C {lab_pin.sym} 520 700 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 550 0 0 {name=MYP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l98 lab=Y}
C {lab_pin.sym} 520 580 0 1 {name=l99 lab=IN}
C {lab_pin.sym} 480 550 0 0 {name=l100 lab=BUCK}
C {lab_pin.sym} 520 550 0 1 {name=l101 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 700 0 0 {name=MXN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l102 lab=X}
C {lab_pin.sym} 820 730 0 1 {name=l103 lab=IN}
C {lab_pin.sym} 780 700 0 0 {name=l104 lab=BUCK}
C {lab_pin.sym} 820 700 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 550 0 0 {name=MXP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l106 lab=X}
C {lab_pin.sym} 820 580 0 1 {name=l107 lab=IN}
C {lab_pin.sym} 780 550 0 0 {name=l108 lab=BUCKB}
C {lab_pin.sym} 820 550 0 1 {name=l109 lab=VSTOR}
T {tap select: Y while BUCK is low, X while it is high;
only a gate hangs on IN, so Ron costs no accuracy} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN0 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l110 lab=IBM}
C {lab_pin.sym} 20 330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l112 lab=IBM}
C {lab_pin.sym} 20 300 0 1 {name=l113 lab=VSS}
T {IBM termination, 1 uA} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 300 0 0 {name=MOFF L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l114 lab=IBM}
C {lab_pin.sym} -180 330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -220 300 0 0 {name=l116 lab=RUNB}
C {lab_pin.sym} -180 300 0 1 {name=l117 lab=VSS}
T {holds the bias off
while RUN is low} -320 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 300 0 0 {name=MNT L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l118 lab=TAIL}
C {lab_pin.sym} 270 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 230 300 0 0 {name=l120 lab=IBM}
C {lab_pin.sym} 270 300 0 1 {name=l121 lab=VSS}
T {tail 1/4 IBM, 0.25 uA} 230 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 100 0 0 {name=M1 L=1 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l122 lab=OUT1}
C {lab_pin.sym} 470 130 0 1 {name=l123 lab=TAIL}
C {lab_pin.sym} 430 100 0 0 {name=l124 lab=IN}
C {lab_pin.sym} 470 100 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M2 L=1 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l126 lab=DIODE}
C {lab_pin.sym} 720 130 0 1 {name=l127 lab=TAIL}
C {lab_pin.sym} 680 100 0 0 {name=l128 lab=VREFB}
C {lab_pin.sym} 720 100 0 1 {name=l129 lab=VSS}
T {pair 4/1: 4 mV sigma each, small
so the tap carries little gate charge} 440 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=MP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l130 lab=VSTOR}
C {lab_pin.sym} 720 -270 0 1 {name=l131 lab=DIODE}
C {lab_pin.sym} 680 -300 0 0 {name=l132 lab=DIODE}
C {lab_pin.sym} 720 -300 0 1 {name=l133 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -300 0 0 {name=MP2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -330 0 1 {name=l134 lab=VSTOR}
C {lab_pin.sym} 470 -270 0 1 {name=l135 lab=OUT1}
C {lab_pin.sym} 430 -300 0 0 {name=l136 lab=DIODE}
C {lab_pin.sym} 470 -300 0 1 {name=l137 lab=VSTOR}
T {mirror 4/4, 3 mV sigma each} 460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -300 0 0 {name=MPU L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l138 lab=VSTOR}
C {lab_pin.sym} 270 -270 0 1 {name=l139 lab=OUT1}
C {lab_pin.sym} 230 -300 0 0 {name=l140 lab=RUN}
C {lab_pin.sym} 270 -300 0 1 {name=l141 lab=VSTOR}
T {OUT1 to VSTOR while RUN is low,
the buck-boost side} 100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MP3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l142 lab=VSTOR}
C {lab_pin.sym} 1020 -270 0 1 {name=l143 lab=OUT2}
C {lab_pin.sym} 980 -300 0 0 {name=l144 lab=OUT1}
C {lab_pin.sym} 1020 -300 0 1 {name=l145 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MNS L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l146 lab=OUT2}
C {lab_pin.sym} 1020 330 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l148 lab=IBM}
C {lab_pin.sym} 1020 300 0 1 {name=l149 lab=VSS}
T {sink 1/16 IBM, 62 nA} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l150 lab=OUT2}
C {lab_pin.sym} 1220 330 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l152 lab=RUNB}
C {lab_pin.sym} 1220 300 0 1 {name=l153 lab=VSS}
T {OUT2 low while RUN is low} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MPA L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l154 lab=VSTOR}
C {lab_pin.sym} 1420 -270 0 1 {name=l155 lab=BUCKB}
C {lab_pin.sym} 1380 -300 0 0 {name=l156 lab=OUT2}
C {lab_pin.sym} 1420 -300 0 1 {name=l157 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MPB L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l158 lab=VSTOR}
C {lab_pin.sym} 1620 -270 0 1 {name=l159 lab=BUCKB}
C {lab_pin.sym} 1580 -300 0 0 {name=l160 lab=RUN}
C {lab_pin.sym} 1620 -300 0 1 {name=l161 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MNA L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l162 lab=BUCKB}
C {lab_pin.sym} 1420 -70 0 1 {name=l163 lab=NX}
C {lab_pin.sym} 1380 -100 0 0 {name=l164 lab=OUT2}
C {lab_pin.sym} 1420 -100 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MNB L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l166 lab=NX}
C {lab_pin.sym} 1420 130 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l168 lab=RUN}
C {lab_pin.sym} 1420 100 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MPO L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l170 lab=VSTOR}
C {lab_pin.sym} 1820 -270 0 1 {name=l171 lab=BUCK}
C {lab_pin.sym} 1780 -300 0 0 {name=l172 lab=BUCKB}
C {lab_pin.sym} 1820 -300 0 1 {name=l173 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l174 lab=BUCK}
C {lab_pin.sym} 1820 -70 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1780 -100 0 0 {name=l176 lab=BUCKB}
C {lab_pin.sym} 1820 -100 0 1 {name=l177 lab=VSS}
T {BUCK is OUT2 gated by RUN,
so it is low whenever RUN is low} 1400 160 0 0 0.2 0.2 {}
C {capa.sym} 1800 300 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 1 {name=l178 lab=IN}
C {lab_pin.sym} 1800 330 0 1 {name=l179 lab=VSS}
C {capa.sym} 1950 300 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 270 0 1 {name=l180 lab=OUT1}
C {lab_pin.sym} 1950 330 0 1 {name=l181 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 270 0 1 {name=l182 lab=BUCK}
C {lab_pin.sym} 2100 330 0 1 {name=l183 lab=VSS}
C {capa.sym} 2250 300 0 0 {name=Cw4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2250 270 0 1 {name=l184 lab=VREFB}
C {lab_pin.sym} 2250 330 0 1 {name=l185 lab=VSS}
T {wire loads at 0.1 fF/um} 1800 360 0 0 0.2 0.2 {}
