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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 200 0 0 {name=MA5 L=20 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l25 lab=OUT1}
C {lab_pin.sym} 600 230 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 560 200 0 0 {name=l27 lab=FB}
C {lab_pin.sym} 600 200 0 1 {name=l28 lab=VSS}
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
T {input units 1.5/20, five a side (150 um2); the whole comparator has about 2 mV sigma of offset.
Separate instances, so that each unit draws its own mismatch} 100 280 0 0 0.2 0.2 {}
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
T {mirror 160 um2 each for offset; MB drives the diode side,
so the swinging node stays off VREF} 400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 100 0 0 {name=MCL L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l57 lab=VSTOR}
C {lab_pin.sym} 1920 130 0 1 {name=l58 lab=OUT1}
C {lab_pin.sym} 1880 100 0 0 {name=l59 lab=DIODE}
C {lab_pin.sym} 1920 100 0 1 {name=l60 lab=VSS}
T {OUT1 floor: OUT1 rests a VGS below DIODE while FB is high,
which shortens its climb to the MP3 trip. The floor is below
the balance level at every corner, so it cannot hold OUT1 at the trip.} 1960 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MNH L=8 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l61 lab=DIODE}
C {lab_pin.sym} 1520 330 0 1 {name=l62 lab=HS}
C {lab_pin.sym} 1480 300 0 0 {name=l63 lab=ICOMP}
C {lab_pin.sym} 1520 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MSH L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=HS}
C {lab_pin.sym} 1520 530 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=VSS}
T {hysteresis: 0.8x ICOMP (8 nA) into the diode side while EN is high,
so EN falls only when FB is n UT ln(19/11), about 30 mV, above VREF.
Same L as the tail so that the ratio tracks. One switch, in the source:
there is no second switch to overlap with, and the tail and VREF see no step.} 1560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MP3 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l69 lab=VSTOR}
C {lab_pin.sym} 2020 -270 0 1 {name=l70 lab=OUT2}
C {lab_pin.sym} 1980 -300 0 0 {name=l71 lab=OUT1}
C {lab_pin.sym} 2020 -300 0 1 {name=l72 lab=VSTOR}
T {0.42/4: a light load on OUT1, with its 8 nA
trip only a little above the balance level of OUT1} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 500 0 0 {name=MNS L=8 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l73 lab=OUT2}
C {lab_pin.sym} 2020 530 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l75 lab=ICOMP}
C {lab_pin.sym} 2020 500 0 1 {name=l76 lab=VSS}
T {sink 0.8x ICOMP, 8 nA; sets how fast OUT2 falls} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MP6 L=2 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l77 lab=VSTOR}
C {lab_pin.sym} 2420 -270 0 1 {name=l78 lab=P1}
C {lab_pin.sym} 2380 -300 0 0 {name=l79 lab=OUT2}
C {lab_pin.sym} 2420 -300 0 1 {name=l80 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MP7 L=2 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l81 lab=P1}
C {lab_pin.sym} 2420 -70 0 1 {name=l82 lab=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l83 lab=OUT2}
C {lab_pin.sym} 2420 -100 0 1 {name=l84 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 100 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l85 lab=X}
C {lab_pin.sym} 2420 130 0 1 {name=l86 lab=N1}
C {lab_pin.sym} 2380 100 0 0 {name=l87 lab=OUT2}
C {lab_pin.sym} 2420 100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=MN6 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l89 lab=N1}
C {lab_pin.sym} 2420 330 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2380 300 0 0 {name=l91 lab=OUT2}
C {lab_pin.sym} 2420 300 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -200 0 0 {name=MPF L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l93 lab=P1}
C {lab_pin.sym} 2720 -170 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2680 -200 0 0 {name=l95 lab=X}
C {lab_pin.sym} 2720 -200 0 1 {name=l96 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 200 0 0 {name=MNF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l97 lab=VSTOR}
C {lab_pin.sym} 2720 230 0 1 {name=l98 lab=N1}
C {lab_pin.sym} 2680 200 0 0 {name=l99 lab=X}
C {lab_pin.sym} 2720 200 0 1 {name=l100 lab=VSS}
T {Schmitt trigger on OUT2: MPF and MNF feed X back into the stacks, so X
finishes its own edge once OUT2 crosses a threshold (0.38 and 0.7 VSTOR at tt).
The thresholds are 0.5 V or more from where the edge throws OUT2 back.
L = 2 keeps the crossing current to a few uA while OUT2 moves through.} 2400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -100 0 0 {name=MP8 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l101 lab=VSTOR}
C {lab_pin.sym} 3020 -70 0 1 {name=l102 lab=ENB}
C {lab_pin.sym} 2980 -100 0 0 {name=l103 lab=X}
C {lab_pin.sym} 3020 -100 0 1 {name=l104 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 100 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l105 lab=ENB}
C {lab_pin.sym} 3020 130 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2980 100 0 0 {name=l107 lab=X}
C {lab_pin.sym} 3020 100 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=MP9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l109 lab=VSTOR}
C {lab_pin.sym} 3320 -70 0 1 {name=l110 lab=EN}
C {lab_pin.sym} 3280 -100 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 3320 -100 0 1 {name=l112 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 100 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l113 lab=EN}
C {lab_pin.sym} 3320 130 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3280 100 0 0 {name=l115 lab=ENB}
C {lab_pin.sym} 3320 100 0 1 {name=l116 lab=VSS}
T {buffer: EN switches in about 1 ns, in the middle of the edge of X} 3000 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=CI W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=l117 lab=ICOMP}
C {lab_pin.sym} 100 730 0 1 {name=l118 lab=VSS}
T {ICOMP decoupling, 15x15 MIM (about 0.45 pF):
the hysteresis switch moves ICOMP by a few mV at most} 60 780 0 0 0.2 0.2 {}
