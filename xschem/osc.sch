v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -480 0 0 {name=p5 lab=PHI}
C {opin.sym} -400 -450 0 0 {name=p6 lab=VREFB}
C {opin.sym} -400 -420 0 0 {name=p7 lab=IBM}
C {opin.sym} -400 -390 0 0 {name=p8 lab=IBI}
T {Enable-gated two-capacitor oscillator, on-time from VREF/R into a gate-oxide capacitor} -400 -700 0 0 0.35 0.35 {}
T {RUN-gated bias} -20 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MI1P L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=VSTOR}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=RUNB}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSTOR}
T {RUN inverter, L=1 for leakage} 70 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=RUNB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MB1A L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=VSTOR}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=NSA}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSTOR}
T {two long channels, about 0.6 uA} 70 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MB1B L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=NSA}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=NS}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MB2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=NS}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=RUNB}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=NSB}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSTOR}
T {switch below the channels, so the bias starts in ns} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 550 0 0 {name=MB2Y L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=NSB}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=VSTOR}
T {bias only until the amplifier balances} 70 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MB3 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l25 lab=NB}
C {lab_pin.sym} -20 700 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 730 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l28 lab=VSS}
T {small gates keep NB fast} 70 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 850 0 0 {name=MB4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l29 lab=NB}
C {lab_pin.sym} -20 850 0 0 {name=l30 lab=RUNB}
C {lab_pin.sym} 20 880 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l32 lab=VSS}
T {holds NB low while RUN is low} 70 830 0 0 0.2 0.2 {}
T {V-to-I amplifier} 430 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -250 0 0 {name=MLA L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -280 0 1 {name=l33 lab=VSTOR}
C {lab_pin.sym} 430 -250 0 0 {name=l34 lab=X}
C {lab_pin.sym} 470 -220 0 1 {name=l35 lab=X}
C {lab_pin.sym} 470 -250 0 1 {name=l36 lab=VSTOR}
T {load mirror, L=2} 520 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=MLB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l37 lab=VSTOR}
C {lab_pin.sym} 680 -250 0 0 {name=l38 lab=X}
C {lab_pin.sym} 720 -220 0 1 {name=l39 lab=G}
C {lab_pin.sym} 720 -250 0 1 {name=l40 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 -250 0 0 {name=MGR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 -280 0 1 {name=l41 lab=VSTOR}
C {lab_pin.sym} 930 -250 0 0 {name=l42 lab=RUN}
C {lab_pin.sym} 970 -220 0 1 {name=l43 lab=G}
C {lab_pin.sym} 970 -250 0 1 {name=l44 lab=VSTOR}
T {turns the mirrors off while RUN is low} 1020 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -50 0 0 {name=MA L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 -80 0 1 {name=l45 lab=X}
C {lab_pin.sym} 430 -50 0 0 {name=l46 lab=VREFB}
C {lab_pin.sym} 470 -20 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 470 -50 0 1 {name=l48 lab=VSS}
T {small pair keeps the RUN kick on VREF under 0.3 mV} 520 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -50 0 0 {name=MB L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l49 lab=G}
C {lab_pin.sym} 680 -50 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 720 -20 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 720 -50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 570 150 0 0 {name=MT L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 590 120 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 550 150 0 0 {name=l54 lab=NT}
C {lab_pin.sym} 590 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 590 150 0 1 {name=l56 lab=VSS}
T {tail, twice NT} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=MNT L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l57 lab=NT}
C {lab_pin.sym} 280 150 0 0 {name=l58 lab=NT}
C {lab_pin.sym} 320 180 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l60 lab=VSS}
T {tail bias from the string current} 370 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MPT L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l61 lab=VSTOR}
C {lab_pin.sym} 280 -100 0 0 {name=l62 lab=G}
C {lab_pin.sym} 320 -70 0 1 {name=l63 lab=NT}
C {lab_pin.sym} 320 -100 0 1 {name=l64 lab=VSTOR}
T {start-up boost} 430 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 400 0 0 {name=MX L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l65 lab=VSTOR}
C {lab_pin.sym} 430 400 0 0 {name=l66 lab=X}
C {lab_pin.sym} 470 430 0 1 {name=l67 lab=Y}
C {lab_pin.sym} 470 400 0 1 {name=l68 lab=VSTOR}
T {sees the load mirror carry current} 520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 550 0 0 {name=MY L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=l69 lab=Y}
C {lab_pin.sym} 430 550 0 0 {name=l70 lab=NB}
C {lab_pin.sym} 470 580 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 470 550 0 1 {name=l72 lab=VSS}
T {weak pull-down, a fifth of the bias} 520 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 700 0 0 {name=MYR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 430 700 0 0 {name=l74 lab=RUNB}
C {lab_pin.sym} 470 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 470 700 0 1 {name=l76 lab=VSS}
T {Y low while RUN is low} 520 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 400 0 0 {name=MBIP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l77 lab=VSTOR}
C {lab_pin.sym} 680 400 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 720 430 0 1 {name=l79 lab=BST}
C {lab_pin.sym} 720 400 0 1 {name=l80 lab=VSTOR}
T {L=1 for leakage} 770 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 550 0 0 {name=MBIN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l81 lab=BST}
C {lab_pin.sym} 680 550 0 0 {name=l82 lab=Y}
C {lab_pin.sym} 720 580 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 720 550 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 400 0 0 {name=MTB1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 930 400 0 0 {name=l86 lab=BST}
C {lab_pin.sym} 970 430 0 1 {name=l87 lab=TB}
C {lab_pin.sym} 970 400 0 1 {name=l88 lab=VSS}
T {boost switch} 1020 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 550 0 0 {name=MTB2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 970 520 0 1 {name=l89 lab=TB}
C {lab_pin.sym} 930 550 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 970 580 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 970 550 0 1 {name=l92 lab=VSS}
T {twice the bias} 1020 530 0 0 0.2 0.2 {}
T {output, string and mirror copies} 1330 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -250 0 0 {name=MP0_0 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l93 lab=VSTOR}
C {lab_pin.sym} 1180 -250 0 0 {name=l94 lab=G}
C {lab_pin.sym} 1220 -220 0 1 {name=l95 lab=VREFB}
C {lab_pin.sym} 1220 -250 0 1 {name=l96 lab=VSTOR}
T {four units drive the string, 2 uA} 1270 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1350 -250 0 0 {name=MP0_1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 1 {name=l97 lab=VSTOR}
C {lab_pin.sym} 1330 -250 0 0 {name=l98 lab=G}
C {lab_pin.sym} 1370 -220 0 1 {name=l99 lab=VREFB}
C {lab_pin.sym} 1370 -250 0 1 {name=l100 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -250 0 0 {name=MP0_2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l101 lab=VSTOR}
C {lab_pin.sym} 1480 -250 0 0 {name=l102 lab=G}
C {lab_pin.sym} 1520 -220 0 1 {name=l103 lab=VREFB}
C {lab_pin.sym} 1520 -250 0 1 {name=l104 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 -250 0 0 {name=MP0_3 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 1 {name=l105 lab=VSTOR}
C {lab_pin.sym} 1630 -250 0 0 {name=l106 lab=G}
C {lab_pin.sym} 1670 -220 0 1 {name=l107 lab=VREFB}
C {lab_pin.sym} 1670 -250 0 1 {name=l108 lab=VSTOR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=CC W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l109 lab=G}
C {lab_pin.sym} 1900 -70 0 1 {name=l110 lab=CCZ}
T {Miller compensation, 55 fF} 1970 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 50 0 0 {name=RZ
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 20 0 1 {name=l111 lab=CCZ}
C {lab_pin.sym} 1900 80 0 1 {name=l112 lab=CCR}
C {lab_pin.sym} 1880 50 0 0 {name=l113 lab=VSS}
T {zero nulling} 1970 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 250 0 0 {name=MCZN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l114 lab=CCR}
C {lab_pin.sym} 1880 250 0 0 {name=l115 lab=RUN}
C {lab_pin.sym} 1920 280 0 1 {name=l116 lab=VREFB}
C {lab_pin.sym} 1920 250 0 1 {name=l117 lab=VSS}
T {opens while RUN is low, L=1 for leakage} 1970 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 400 0 0 {name=MCZP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l118 lab=VSTOR}
C {lab_pin.sym} 2180 400 0 0 {name=l119 lab=RUN}
C {lab_pin.sym} 2220 430 0 1 {name=l120 lab=CCZ}
C {lab_pin.sym} 2220 400 0 1 {name=l121 lab=VSTOR}
T {holds CCZ at VSTOR while RUN is low, so its charge kicks G down and VREFB up at RUN} 2270 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 -50 0 0 {name=RS1
L=134
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 -80 0 1 {name=l122 lab=VREFB}
C {lab_pin.sym} 1350 -20 0 1 {name=l123 lab=VS1}
C {lab_pin.sym} 1330 -50 0 0 {name=l124 lab=VSS}
T {four equal units, VTH at half VREFB} 1420 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 100 0 0 {name=RS2
L=134
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 70 0 1 {name=l125 lab=VS1}
C {lab_pin.sym} 1350 130 0 1 {name=l126 lab=VTH}
C {lab_pin.sym} 1330 100 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 250 0 0 {name=RS3
L=134
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 220 0 1 {name=l128 lab=VTH}
C {lab_pin.sym} 1350 280 0 1 {name=l129 lab=VS2}
C {lab_pin.sym} 1330 250 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 400 0 0 {name=RS4
L=134
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1350 370 0 1 {name=l131 lab=VS2}
C {lab_pin.sym} 1350 430 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1330 400 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -250 0 0 {name=MPR L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l134 lab=VSTOR}
C {lab_pin.sym} 2180 -250 0 0 {name=l135 lab=G}
C {lab_pin.sym} 2220 -220 0 1 {name=l136 lab=IR}
C {lab_pin.sym} 2220 -250 0 1 {name=l137 lab=VSTOR}
T {ramp current, one unit} 2270 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MPM L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l138 lab=VSTOR}
C {lab_pin.sym} 2180 -100 0 0 {name=l139 lab=G}
C {lab_pin.sym} 2220 -70 0 1 {name=l140 lab=IBM}
C {lab_pin.sym} 2220 -100 0 1 {name=l141 lab=VSTOR}
T {IBM, two units, 1.1 uA} 2270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 50 0 0 {name=MPI L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 20 0 1 {name=l142 lab=VSTOR}
C {lab_pin.sym} 2180 50 0 0 {name=l143 lab=G}
C {lab_pin.sym} 2220 80 0 1 {name=l144 lab=IBI}
C {lab_pin.sym} 2220 50 0 1 {name=l145 lab=VSTOR}
T {IBI, one unit, 0.56 uA} 2270 30 0 0 0.2 0.2 {}
C {capa.sym} 1200 450 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 1200 420 0 1 {name=l146 lab=VREFB}
C {lab_pin.sym} 1200 480 0 1 {name=l147 lab=VSS}
T {VREFB inside the cell, the route out is a top-level load} 1240 430 0 0 0.2 0.2 {}
C {capa.sym} 1200 650 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1200 620 0 1 {name=l148 lab=G}
C {lab_pin.sym} 1200 680 0 1 {name=l149 lab=VSS}
T {mirror gate line} 1240 630 0 0 0.2 0.2 {}
C {capa.sym} 1450 650 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 1450 620 0 1 {name=l150 lab=VTH}
C {lab_pin.sym} 1450 680 0 1 {name=l151 lab=VSS}
T {VTH to both comparators} 1490 630 0 0 0.2 0.2 {}
C {capa.sym} 1700 650 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 1700 620 0 1 {name=l152 lab=IR}
C {lab_pin.sym} 1700 680 0 1 {name=l153 lab=VSS}
T {ramp current to the capacitors} 1740 630 0 0 0.2 0.2 {}
T {timing capacitors} 2630 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2650 -250 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2670 -280 0 1 {name=l154 lab=IR}
C {lab_pin.sym} 2630 -250 0 0 {name=l155 lab=PHI}
C {lab_pin.sym} 2670 -220 0 1 {name=l156 lab=RAMP1}
C {lab_pin.sym} 2670 -250 0 1 {name=l157 lab=VSS}
T {steers the ramp current} 2720 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -250 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -280 0 1 {name=l158 lab=IR}
C {lab_pin.sym} 2880 -250 0 0 {name=l159 lab=PHIB}
C {lab_pin.sym} 2920 -220 0 1 {name=l160 lab=RAMP2}
C {lab_pin.sym} 2920 -250 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2650 -100 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2670 -130 0 1 {name=l162 lab=RAMP1}
C {lab_pin.sym} 2630 -100 0 0 {name=l163 lab=PHIB}
C {lab_pin.sym} 2670 -70 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2670 -100 0 1 {name=l165 lab=VSS}
T {resets, empty 1 pF in ns} 2720 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -100 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l166 lab=RAMP2}
C {lab_pin.sym} 2880 -100 0 0 {name=l167 lab=Q}
C {lab_pin.sym} 2920 -70 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 2920 -100 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2650 60 0 0 {name=MC1_0 L=10 W=10.12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2670 30 0 1 {name=l170 lab=VSTOR}
C {lab_pin.sym} 2630 60 0 0 {name=l171 lab=RAMP1}
C {lab_pin.sym} 2670 90 0 1 {name=l172 lab=VSTOR}
C {lab_pin.sym} 2670 60 0 1 {name=l173 lab=VSTOR}
T {on-time gate oxide, channel inverted to VSTOR} 2720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2650 210 0 0 {name=MC1_1 L=10 W=10.12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2670 180 0 1 {name=l174 lab=VSTOR}
C {lab_pin.sym} 2630 210 0 0 {name=l175 lab=RAMP1}
C {lab_pin.sym} 2670 240 0 1 {name=l176 lab=VSTOR}
C {lab_pin.sym} 2670 210 0 1 {name=l177 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 60 0 0 {name=MC2_0 L=10 W=10.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 30 0 1 {name=l178 lab=VSTOR}
C {lab_pin.sym} 2880 60 0 0 {name=l179 lab=RAMP2}
C {lab_pin.sym} 2920 90 0 1 {name=l180 lab=VSTOR}
C {lab_pin.sym} 2920 60 0 1 {name=l181 lab=VSTOR}
T {off-time, twice the units} 2970 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 210 0 0 {name=MC2_1 L=10 W=10.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 180 0 1 {name=l182 lab=VSTOR}
C {lab_pin.sym} 2880 210 0 0 {name=l183 lab=RAMP2}
C {lab_pin.sym} 2920 240 0 1 {name=l184 lab=VSTOR}
C {lab_pin.sym} 2920 210 0 1 {name=l185 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 360 0 0 {name=MC2_2 L=10 W=10.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 330 0 1 {name=l186 lab=VSTOR}
C {lab_pin.sym} 2880 360 0 0 {name=l187 lab=RAMP2}
C {lab_pin.sym} 2920 390 0 1 {name=l188 lab=VSTOR}
C {lab_pin.sym} 2920 360 0 1 {name=l189 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 510 0 0 {name=MC2_3 L=10 W=10.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 480 0 1 {name=l190 lab=VSTOR}
C {lab_pin.sym} 2880 510 0 0 {name=l191 lab=RAMP2}
C {lab_pin.sym} 2920 540 0 1 {name=l192 lab=VSTOR}
C {lab_pin.sym} 2920 510 0 1 {name=l193 lab=VSTOR}
T {comparator 1} 3280 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3420 -400 0 0 {name=MCW1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3440 -430 0 1 {name=l194 lab=VSTOR}
C {lab_pin.sym} 3400 -400 0 0 {name=l195 lab=PHIB}
C {lab_pin.sym} 3440 -370 0 1 {name=l196 lab=CT1}
C {lab_pin.sym} 3440 -400 0 1 {name=l197 lab=VSTOR}
T {powers the comparator only in its own phase} 3490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3420 -250 0 0 {name=MCT1 L=2 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3440 -280 0 1 {name=l198 lab=CT1}
C {lab_pin.sym} 3400 -250 0 0 {name=l199 lab=G}
C {lab_pin.sym} 3440 -220 0 1 {name=l200 lab=CS1}
C {lab_pin.sym} 3440 -250 0 1 {name=l201 lab=VSTOR}
T {tail from the string current} 3490 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=MCA1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l202 lab=CS1}
C {lab_pin.sym} 3280 -100 0 0 {name=l203 lab=RAMP1}
C {lab_pin.sym} 3320 -70 0 1 {name=l204 lab=DA1}
C {lab_pin.sym} 3320 -100 0 1 {name=l205 lab=CS1}
T {PMOS pair in its own well} 3370 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3550 -100 0 0 {name=MCB1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3570 -130 0 1 {name=l206 lab=CS1}
C {lab_pin.sym} 3530 -100 0 0 {name=l207 lab=VTH}
C {lab_pin.sym} 3570 -70 0 1 {name=l208 lab=OB1}
C {lab_pin.sym} 3570 -100 0 1 {name=l209 lab=CS1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 100 0 0 {name=MCD1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l210 lab=DA1}
C {lab_pin.sym} 3280 100 0 0 {name=l211 lab=DA1}
C {lab_pin.sym} 3320 130 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 3320 100 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3550 100 0 0 {name=MCM1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3570 70 0 1 {name=l214 lab=OB1}
C {lab_pin.sym} 3530 100 0 0 {name=l215 lab=DA1}
C {lab_pin.sym} 3570 130 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 3570 100 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 100 0 0 {name=MCS1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l218 lab=E1B}
C {lab_pin.sym} 3780 100 0 0 {name=l219 lab=OB1}
C {lab_pin.sym} 3820 130 0 1 {name=l220 lab=EQ1}
C {lab_pin.sym} 3820 100 0 1 {name=l221 lab=VSS}
T {twice the mirror, trips at the load} 3870 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 250 0 0 {name=MCQ1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 220 0 1 {name=l222 lab=EQ1}
C {lab_pin.sym} 3780 250 0 0 {name=l223 lab=Y}
C {lab_pin.sym} 3820 280 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 3820 250 0 1 {name=l225 lab=VSS}
T {blanked until Y} 3870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -250 0 0 {name=MCL1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -280 0 1 {name=l226 lab=VSTOR}
C {lab_pin.sym} 3780 -250 0 0 {name=l227 lab=G}
C {lab_pin.sym} 3820 -220 0 1 {name=l228 lab=E1B}
C {lab_pin.sym} 3820 -250 0 1 {name=l229 lab=VSTOR}
T {second-stage load} 3870 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -400 0 0 {name=MCR1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 1 {name=l230 lab=VSTOR}
C {lab_pin.sym} 3780 -400 0 0 {name=l231 lab=RUN}
C {lab_pin.sym} 3820 -370 0 1 {name=l232 lab=E1B}
C {lab_pin.sym} 3820 -400 0 1 {name=l233 lab=VSTOR}
T {output high while RUN is low} 3870 -420 0 0 0.2 0.2 {}
T {comparator 2} 4280 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 -400 0 0 {name=MCW2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4440 -430 0 1 {name=l234 lab=VSTOR}
C {lab_pin.sym} 4400 -400 0 0 {name=l235 lab=PHI}
C {lab_pin.sym} 4440 -370 0 1 {name=l236 lab=CT2}
C {lab_pin.sym} 4440 -400 0 1 {name=l237 lab=VSTOR}
T {powers the comparator only in its own phase} 4490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 -250 0 0 {name=MCT2 L=2 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4440 -280 0 1 {name=l238 lab=CT2}
C {lab_pin.sym} 4400 -250 0 0 {name=l239 lab=G}
C {lab_pin.sym} 4440 -220 0 1 {name=l240 lab=CS2}
C {lab_pin.sym} 4440 -250 0 1 {name=l241 lab=VSTOR}
T {tail from the string current} 4490 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -100 0 0 {name=MCA2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4320 -130 0 1 {name=l242 lab=CS2}
C {lab_pin.sym} 4280 -100 0 0 {name=l243 lab=RAMP2}
C {lab_pin.sym} 4320 -70 0 1 {name=l244 lab=DA2}
C {lab_pin.sym} 4320 -100 0 1 {name=l245 lab=CS2}
T {PMOS pair in its own well} 4370 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4550 -100 0 0 {name=MCB2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4570 -130 0 1 {name=l246 lab=CS2}
C {lab_pin.sym} 4530 -100 0 0 {name=l247 lab=VTH}
C {lab_pin.sym} 4570 -70 0 1 {name=l248 lab=OB2}
C {lab_pin.sym} 4570 -100 0 1 {name=l249 lab=CS2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 100 0 0 {name=MCD2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=l250 lab=DA2}
C {lab_pin.sym} 4280 100 0 0 {name=l251 lab=DA2}
C {lab_pin.sym} 4320 130 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 4320 100 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4550 100 0 0 {name=MCM2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4570 70 0 1 {name=l254 lab=OB2}
C {lab_pin.sym} 4530 100 0 0 {name=l255 lab=DA2}
C {lab_pin.sym} 4570 130 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 4570 100 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 100 0 0 {name=MCS2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=l258 lab=E2B}
C {lab_pin.sym} 4780 100 0 0 {name=l259 lab=OB2}
C {lab_pin.sym} 4820 130 0 1 {name=l260 lab=EQ2}
C {lab_pin.sym} 4820 100 0 1 {name=l261 lab=VSS}
T {twice the mirror, trips at the load} 4870 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 250 0 0 {name=MCQ2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 220 0 1 {name=l262 lab=EQ2}
C {lab_pin.sym} 4780 250 0 0 {name=l263 lab=Y}
C {lab_pin.sym} 4820 280 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 4820 250 0 1 {name=l265 lab=VSS}
T {blanked until Y} 4870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -250 0 0 {name=MCL2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -280 0 1 {name=l266 lab=VSTOR}
C {lab_pin.sym} 4780 -250 0 0 {name=l267 lab=G}
C {lab_pin.sym} 4820 -220 0 1 {name=l268 lab=E2B}
C {lab_pin.sym} 4820 -250 0 1 {name=l269 lab=VSTOR}
T {second-stage load} 4870 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -400 0 0 {name=MCR2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -430 0 1 {name=l270 lab=VSTOR}
C {lab_pin.sym} 4780 -400 0 0 {name=l271 lab=RUN}
C {lab_pin.sym} 4820 -370 0 1 {name=l272 lab=E2B}
C {lab_pin.sym} 4820 -400 0 1 {name=l273 lab=VSTOR}
T {output high while RUN is low} 4870 -420 0 0 0.2 0.2 {}
T {phase latch} 5280 -380 0 0 0.3 0.3 {}
T {5 V gates at L=1 for leakage, the PHI NOR sized for 20 fF} 5280 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5300 -250 0 0 {name=MLQBPA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 -280 0 1 {name=l274 lab=VSTOR}
C {lab_pin.sym} 5280 -250 0 0 {name=l275 lab=E1B}
C {lab_pin.sym} 5320 -220 0 1 {name=l276 lab=QB}
C {lab_pin.sym} 5320 -250 0 1 {name=l277 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 -250 0 0 {name=MLQBPB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 -280 0 1 {name=l278 lab=VSTOR}
C {lab_pin.sym} 5480 -250 0 0 {name=l279 lab=Q}
C {lab_pin.sym} 5520 -220 0 1 {name=l280 lab=QB}
C {lab_pin.sym} 5520 -250 0 1 {name=l281 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 -100 0 0 {name=MLQBNA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 -130 0 1 {name=l282 lab=QB}
C {lab_pin.sym} 5280 -100 0 0 {name=l283 lab=E1B}
C {lab_pin.sym} 5320 -70 0 1 {name=l284 lab=MLQBM}
C {lab_pin.sym} 5320 -100 0 1 {name=l285 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 50 0 0 {name=MLQBNB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 20 0 1 {name=l286 lab=MLQBM}
C {lab_pin.sym} 5280 50 0 0 {name=l287 lab=Q}
C {lab_pin.sym} 5320 80 0 1 {name=l288 lab=VSS}
C {lab_pin.sym} 5320 50 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 -250 0 0 {name=MLQPA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 -280 0 1 {name=l290 lab=VSTOR}
C {lab_pin.sym} 5780 -250 0 0 {name=l291 lab=E2B}
C {lab_pin.sym} 5820 -220 0 1 {name=l292 lab=Q}
C {lab_pin.sym} 5820 -250 0 1 {name=l293 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6000 -250 0 0 {name=MLQPB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6020 -280 0 1 {name=l294 lab=VSTOR}
C {lab_pin.sym} 5980 -250 0 0 {name=l295 lab=QB}
C {lab_pin.sym} 6020 -220 0 1 {name=l296 lab=Q}
C {lab_pin.sym} 6020 -250 0 1 {name=l297 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6200 -250 0 0 {name=MLQPC L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6220 -280 0 1 {name=l298 lab=VSTOR}
C {lab_pin.sym} 6180 -250 0 0 {name=l299 lab=RUN}
C {lab_pin.sym} 6220 -220 0 1 {name=l300 lab=Q}
C {lab_pin.sym} 6220 -250 0 1 {name=l301 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 -100 0 0 {name=MLQNA L=1 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 -130 0 1 {name=l302 lab=Q}
C {lab_pin.sym} 5780 -100 0 0 {name=l303 lab=E2B}
C {lab_pin.sym} 5820 -70 0 1 {name=l304 lab=MLQM1}
C {lab_pin.sym} 5820 -100 0 1 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 50 0 0 {name=MLQNB L=1 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 20 0 1 {name=l306 lab=MLQM1}
C {lab_pin.sym} 5780 50 0 0 {name=l307 lab=QB}
C {lab_pin.sym} 5820 80 0 1 {name=l308 lab=MLQM2}
C {lab_pin.sym} 5820 50 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 200 0 0 {name=MLQNC L=1 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 170 0 1 {name=l310 lab=MLQM2}
C {lab_pin.sym} 5780 200 0 0 {name=l311 lab=RUN}
C {lab_pin.sym} 5820 230 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 5820 200 0 1 {name=l313 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5300 300 0 0 {name=MPHPA L=1 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 270 0 1 {name=l314 lab=VSTOR}
C {lab_pin.sym} 5280 300 0 0 {name=l315 lab=QB}
C {lab_pin.sym} 5320 330 0 1 {name=l316 lab=MPHM}
C {lab_pin.sym} 5320 300 0 1 {name=l317 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5300 450 0 0 {name=MPHPB L=1 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 420 0 1 {name=l318 lab=MPHM}
C {lab_pin.sym} 5280 450 0 0 {name=l319 lab=RUNB}
C {lab_pin.sym} 5320 480 0 1 {name=l320 lab=PHI}
C {lab_pin.sym} 5320 450 0 1 {name=l321 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 600 0 0 {name=MPHNA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5320 570 0 1 {name=l322 lab=PHI}
C {lab_pin.sym} 5280 600 0 0 {name=l323 lab=QB}
C {lab_pin.sym} 5320 630 0 1 {name=l324 lab=VSS}
C {lab_pin.sym} 5320 600 0 1 {name=l325 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 600 0 0 {name=MPHNB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 570 0 1 {name=l326 lab=PHI}
C {lab_pin.sym} 5480 600 0 0 {name=l327 lab=RUNB}
C {lab_pin.sym} 5520 630 0 1 {name=l328 lab=VSS}
C {lab_pin.sym} 5520 600 0 1 {name=l329 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 300 0 0 {name=MIPHP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 270 0 1 {name=l330 lab=VSTOR}
C {lab_pin.sym} 5780 300 0 0 {name=l331 lab=PHI}
C {lab_pin.sym} 5820 330 0 1 {name=l332 lab=PHIB}
C {lab_pin.sym} 5820 300 0 1 {name=l333 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 450 0 0 {name=MIPHN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5820 420 0 1 {name=l334 lab=PHIB}
C {lab_pin.sym} 5780 450 0 0 {name=l335 lab=PHI}
C {lab_pin.sym} 5820 480 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 5820 450 0 1 {name=l337 lab=VSS}
T {Y blanks both comparators until the amplifier has balanced, so a start-up transient on VTH cannot end the first pulse} 5300 800 0 0 0.2 0.2 {}
