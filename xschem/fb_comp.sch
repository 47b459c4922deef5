v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -940 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -910 0 0 {name=p3 lab=ICOMP}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -850 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 -820 0 0 {name=p6 lab=EN}
T {Feedback comparator: EN rises when FB falls to VREF, falls when FB is 30 mV above it} -400 -1200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MN0 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=ICOMP}
C {lab_pin.sym} 20 530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l3 lab=ICOMP}
C {lab_pin.sym} 20 500 0 1 {name=l4 lab=VSS}
T {ICOMP termination, 10 nA} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MNT L=8 W=6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 320 530 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l7 lab=ICOMP}
C {lab_pin.sym} 320 500 0 1 {name=l8 lab=VSS}
T {tail 3x ICOMP, 30 nA;
sets gm for the 35 us delay} 260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MA1 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=OUT1}
C {lab_pin.sym} 120 230 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 200 0 0 {name=MA2 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l13 lab=OUT1}
C {lab_pin.sym} 240 230 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 200 200 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 240 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 200 0 0 {name=MA3 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l17 lab=OUT1}
C {lab_pin.sym} 360 230 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 320 200 0 0 {name=l19 lab=FB}
C {lab_pin.sym} 360 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 200 0 0 {name=MA4 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l21 lab=OUT1}
C {lab_pin.sym} 480 230 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 440 200 0 0 {name=l23 lab=FB}
C {lab_pin.sym} 480 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 200 0 0 {name=MX1 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l25 lab=XD}
C {lab_pin.sym} 660 230 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 620 200 0 0 {name=l27 lab=FB}
C {lab_pin.sym} 660 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 200 0 0 {name=MB1 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l29 lab=DIODE}
C {lab_pin.sym} 840 230 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 800 200 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 840 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 200 0 0 {name=MB2 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l33 lab=DIODE}
C {lab_pin.sym} 960 230 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 920 200 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 960 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 200 0 0 {name=MB3 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l37 lab=DIODE}
C {lab_pin.sym} 1080 230 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 1040 200 0 0 {name=l39 lab=VREF}
C {lab_pin.sym} 1080 200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 200 0 0 {name=MB4 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l41 lab=DIODE}
C {lab_pin.sym} 1200 230 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 1160 200 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 1200 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MB5 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=DIODE}
C {lab_pin.sym} 1320 230 0 1 {name=l46 lab=TAIL}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=VSS}
T {input units 1.5/20 in weak inversion (n about 2), 150 um2 a side, 0.95 mV sigma across the pair;
EN low: MA x4 + MX against MB x5, balanced at FB = VREF;
EN high: MX moves to the diode side, so 4 exp(x) = 5 + exp(x), x = n UT ln(5/3), about 27 mV} 100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -300 0 0 {name=MP1 L=20 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l49 lab=VSTOR}
C {lab_pin.sym} 1720 -270 0 1 {name=l50 lab=DIODE}
C {lab_pin.sym} 1680 -300 0 0 {name=l51 lab=DIODE}
C {lab_pin.sym} 1720 -300 0 1 {name=l52 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MP2 L=20 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l53 lab=VSTOR}
C {lab_pin.sym} 220 -270 0 1 {name=l54 lab=OUT1}
C {lab_pin.sym} 180 -300 0 0 {name=l55 lab=DIODE}
C {lab_pin.sym} 220 -300 0 1 {name=l56 lab=VSTOR}
T {mirror 160 um2 each for 0.95 mV sigma, no wider
to keep OUT1 light; MB drives the diode side,
so the swinging node stays off VREF} 400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l57 lab=OUT1}
C {lab_pin.sym} 820 -70 0 1 {name=l58 lab=XD}
C {lab_pin.sym} 780 -100 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 820 -100 0 1 {name=l60 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l61 lab=DIODE}
C {lab_pin.sym} 1020 -70 0 1 {name=l62 lab=XD}
C {lab_pin.sym} 980 -100 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 1020 -100 0 1 {name=l64 lab=VSTOR}
T {MX joins OUT1 while EN is low and the diode side while
EN is high. The tail current keeps its path, so VREF
sees no step, and an overlap of the switches only
ties OUT1 to DIODE (a switch to VSTOR here made
a stable mid-rail state at fast_hot)} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l65 lab=VSTOR}
C {lab_pin.sym} 2020 -270 0 1 {name=l66 lab=OUT2}
C {lab_pin.sym} 1980 -300 0 0 {name=l67 lab=OUT1}
C {lab_pin.sym} 2020 -300 0 1 {name=l68 lab=VSTOR}
T {small, to keep OUT1 light;
about the mirror's W/L} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 500 0 0 {name=MNS L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 lab=OUT2}
C {lab_pin.sym} 2020 530 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l71 lab=ICOMP}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=VSS}
T {sink 0.5x ICOMP, 5 nA} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MP4 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l73 lab=VSTOR}
C {lab_pin.sym} 2220 -70 0 1 {name=l74 lab=EN}
C {lab_pin.sym} 2180 -100 0 0 {name=l75 lab=OUT2}
C {lab_pin.sym} 2220 -100 0 1 {name=l76 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 100 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l77 lab=EN}
C {lab_pin.sym} 2220 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2180 100 0 0 {name=l79 lab=OUT2}
C {lab_pin.sym} 2220 100 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MP5 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l81 lab=VSTOR}
C {lab_pin.sym} 2420 -70 0 1 {name=l82 lab=ENB}
C {lab_pin.sym} 2380 -100 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 2420 -100 0 1 {name=l84 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 100 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l85 lab=ENB}
C {lab_pin.sym} 2420 130 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2380 100 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 2420 100 0 1 {name=l88 lab=VSS}
T {L 1 limits the crossing
current on slow edges} 2200 160 0 0 0.2 0.2 {}
