v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ON}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=BUCK}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=VREFB}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=IBI}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=LX1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=LX2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=SNSN}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=SNSP}
C {opin.sym} -400 -270 0 0 {name=p12 lab=ILIM}
T {150 mA current limit, switch drop against its sense finger, reference from IBI (VREFB over the oscillator string)} -400 -700 0 0 0.35 0.35 {}
T {bias from IBI} -20 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNI L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=IBI}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=IBI}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
T {IBI diode, 0.56 uA, L=2 like the copies} 70 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 100 0 0 {name=MNP L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 230 100 0 0 {name=l6 lab=IBI}
C {lab_pin.sym} 270 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l8 lab=VSS}
T {half of IBI into the PMOS diode} 320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -250 0 0 {name=MPD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l9 lab=VSTOR}
C {lab_pin.sym} 230 -250 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 270 -220 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 270 -250 0 1 {name=l12 lab=VSTOR}
T {PMOS unit diode} 320 -270 0 0 0.2 0.2 {}
C {capa.sym} 500 -250 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 500 -280 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 500 -220 0 1 {name=l14 lab=VSS}
T {PB line} 540 -270 0 0 0.2 0.2 {}
T {buck-boost reference into SNSN and PMOS pair on LX2 and SNSN} 680 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=MRB L=1 W=1 nf=1 mult=28
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l15 lab=VSTOR}
C {lab_pin.sym} 680 -400 0 0 {name=l16 lab=PB}
C {lab_pin.sym} 720 -370 0 1 {name=l17 lab=RBS}
C {lab_pin.sym} 720 -400 0 1 {name=l18 lab=VSTOR}
T {reference, 28 units, 8 uA} 770 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=MRBS L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l19 lab=RBS}
C {lab_pin.sym} 680 -250 0 0 {name=l20 lab=EBBB}
C {lab_pin.sym} 720 -220 0 1 {name=l21 lab=SNSN}
C {lab_pin.sym} 720 -250 0 1 {name=l22 lab=VSTOR}
T {switch at the drain, PB stays biased} 770 -270 0 0 0.2 0.2 {}
C {capa.sym} 450 150 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 450 120 0 1 {name=l23 lab=SNSN}
C {lab_pin.sym} 450 180 0 1 {name=l24 lab=VSS}
T {SNSN inside the cell} 490 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MTB L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l25 lab=VSTOR}
C {lab_pin.sym} 980 -400 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1020 -370 0 1 {name=l27 lab=TBS}
C {lab_pin.sym} 1020 -400 0 1 {name=l28 lab=VSTOR}
T {comparator tail} 1070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MTBS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l29 lab=TBS}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=EBBB}
C {lab_pin.sym} 1020 -220 0 1 {name=l31 lab=CSB}
C {lab_pin.sym} 1020 -250 0 1 {name=l32 lab=VSTOR}
T {on in buck-boost only} 1070 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 -50 0 0 {name=MPA L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 -80 0 1 {name=l33 lab=CSB}
C {lab_pin.sym} 830 -50 0 0 {name=l34 lab=LX2}
C {lab_pin.sym} 870 -20 0 1 {name=l35 lab=DB}
C {lab_pin.sym} 870 -50 0 1 {name=l36 lab=CSB}
T {pair in its own well, W/L 8 for 2 mV sigma} 920 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 -50 0 0 {name=MPB L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 -80 0 1 {name=l37 lab=CSB}
C {lab_pin.sym} 1130 -50 0 0 {name=l38 lab=SNSN}
C {lab_pin.sym} 1170 -20 0 1 {name=l39 lab=OBB}
C {lab_pin.sym} 1170 -50 0 1 {name=l40 lab=CSB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 150 0 0 {name=MLD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 120 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 830 150 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 870 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 870 150 0 1 {name=l44 lab=VSS}
T {mirror load} 920 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 150 0 0 {name=MLM L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 120 0 1 {name=l45 lab=OBB}
C {lab_pin.sym} 1130 150 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 1170 180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1170 150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 300 0 0 {name=MLR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 270 0 1 {name=l49 lab=OBB}
C {lab_pin.sym} 1130 300 0 0 {name=l50 lab=EBBB}
C {lab_pin.sym} 1170 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1170 300 0 1 {name=l52 lab=VSS}
T {keeps MSB off while idle} 1220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 150 0 0 {name=MSB L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l53 lab=TBB}
C {lab_pin.sym} 1430 150 0 0 {name=l54 lab=OBB}
C {lab_pin.sym} 1470 180 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1470 150 0 1 {name=l56 lab=VSS}
T {low when LX2 is above SNSN} 1520 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -550 0 0 {name=MSBL L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 -580 0 1 {name=l57 lab=VSTOR}
C {lab_pin.sym} 1430 -550 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1470 -520 0 1 {name=l59 lab=SBS}
C {lab_pin.sym} 1470 -550 0 1 {name=l60 lab=VSTOR}
T {load, one unit} 1520 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -400 0 0 {name=MSBS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 -430 0 1 {name=l61 lab=SBS}
C {lab_pin.sym} 1430 -400 0 0 {name=l62 lab=EBBB}
C {lab_pin.sym} 1470 -370 0 1 {name=l63 lab=TBB}
C {lab_pin.sym} 1470 -400 0 1 {name=l64 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -250 0 0 {name=MSBR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 1 {name=l65 lab=VSTOR}
C {lab_pin.sym} 1430 -250 0 0 {name=l66 lab=EBB}
C {lab_pin.sym} 1470 -220 0 1 {name=l67 lab=TBB}
C {lab_pin.sym} 1470 -250 0 1 {name=l68 lab=VSTOR}
T {held high when idle} 1520 -270 0 0 0.2 0.2 {}
T {buck common-gate pair from LX1 and SNSP, its bias is the reference} 1880 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 250 0 0 {name=MCK L=2 W=1 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l69 lab=VGPS}
C {lab_pin.sym} 1880 250 0 0 {name=l70 lab=IBI}
C {lab_pin.sym} 1920 280 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 250 0 1 {name=l72 lab=VSS}
T {seven units, 4 uA} 1970 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 100 0 0 {name=MCKS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l73 lab=VGP}
C {lab_pin.sym} 1880 100 0 0 {name=l74 lab=EBK}
C {lab_pin.sym} 1920 130 0 1 {name=l75 lab=VGPS}
C {lab_pin.sym} 1920 100 0 1 {name=l76 lab=VSS}
T {on in buck only} 1970 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MGP L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l77 lab=SNSP}
C {lab_pin.sym} 2180 -100 0 0 {name=l78 lab=VGP}
C {lab_pin.sym} 2220 -70 0 1 {name=l79 lab=VGP}
C {lab_pin.sym} 2220 -100 0 1 {name=l80 lab=VSTOR}
T {diode, four times the branch devices} 2270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -100 0 0 {name=MGB L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l81 lab=SNSP}
C {lab_pin.sym} 2480 -100 0 0 {name=l82 lab=VGP}
C {lab_pin.sym} 2520 -70 0 1 {name=l83 lab=NBL}
C {lab_pin.sym} 2520 -100 0 1 {name=l84 lab=VSTOR}
T {the two draw about 5.3 uA from SNSP} 2570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -100 0 0 {name=MGA L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l85 lab=LX1}
C {lab_pin.sym} 2780 -100 0 0 {name=l86 lab=VGP}
C {lab_pin.sym} 2820 -70 0 1 {name=l87 lab=NAP}
C {lab_pin.sym} 2820 -100 0 1 {name=l88 lab=VSTOR}
T {sees LX1} 2870 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MGR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l89 lab=VSTOR}
C {lab_pin.sym} 2180 -300 0 0 {name=l90 lab=EBK}
C {lab_pin.sym} 2220 -270 0 1 {name=l91 lab=VGP}
C {lab_pin.sym} 2220 -300 0 1 {name=l92 lab=VSTOR}
T {holds the gates off when idle} 2270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 150 0 0 {name=MKD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l93 lab=NBL}
C {lab_pin.sym} 2480 150 0 0 {name=l94 lab=NBL}
C {lab_pin.sym} 2520 180 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 150 0 1 {name=l96 lab=VSS}
T {mirror load} 2570 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 150 0 0 {name=MKM L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 120 0 1 {name=l97 lab=NAP}
C {lab_pin.sym} 2780 150 0 0 {name=l98 lab=NBL}
C {lab_pin.sym} 2820 180 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2820 150 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 150 0 0 {name=MSK L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 120 0 1 {name=l101 lab=TBK}
C {lab_pin.sym} 3080 150 0 0 {name=l102 lab=NAP}
C {lab_pin.sym} 3120 180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3120 150 0 1 {name=l104 lab=VSS}
T {releases when LX1 falls below SNSP} 3170 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -450 0 0 {name=MSKL L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 -480 0 1 {name=l105 lab=VSTOR}
C {lab_pin.sym} 3080 -450 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 3120 -420 0 1 {name=l107 lab=SKS}
C {lab_pin.sym} 3120 -450 0 1 {name=l108 lab=VSTOR}
T {load, switched with the mode} 3170 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -300 0 0 {name=MSKS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l109 lab=SKS}
C {lab_pin.sym} 3080 -300 0 0 {name=l110 lab=EBKB}
C {lab_pin.sym} 3120 -270 0 1 {name=l111 lab=TBK}
C {lab_pin.sym} 3120 -300 0 1 {name=l112 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 300 0 0 {name=MSKR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l113 lab=TBK}
C {lab_pin.sym} 3080 300 0 0 {name=l114 lab=EBKB}
C {lab_pin.sym} 3120 330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3120 300 0 1 {name=l116 lab=VSS}
C {capa.sym} 2200 250 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 2200 220 0 1 {name=l117 lab=SNSP}
C {lab_pin.sym} 2200 280 0 1 {name=l118 lab=VSS}
T {SNSP inside the cell} 2240 230 0 0 0.2 0.2 {}
C {capa.sym} 2500 350 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 2500 320 0 1 {name=l119 lab=VGP}
C {lab_pin.sym} 2500 380 0 1 {name=l120 lab=VSS}
T {TBK is pulled low while buck is idle} 3050 450 0 0 0.2 0.2 {}
T {leading-edge blanking, about 75 ns} 3480 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 150 0 0 {name=MNL L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l121 lab=PBL}
C {lab_pin.sym} 3180 150 0 0 {name=l122 lab=IBI}
C {lab_pin.sym} 3220 180 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3220 150 0 1 {name=l124 lab=VSS}
T {own diode, away from the reference switch kick} 3270 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -550 0 0 {name=MPL L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -580 0 1 {name=l125 lab=VSTOR}
C {lab_pin.sym} 3180 -550 0 0 {name=l126 lab=PBL}
C {lab_pin.sym} 3220 -520 0 1 {name=l127 lab=PBL}
C {lab_pin.sym} 3220 -550 0 1 {name=l128 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -550 0 0 {name=MBL L=1 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -580 0 1 {name=l129 lab=VSTOR}
C {lab_pin.sym} 3480 -550 0 0 {name=l130 lab=PBL}
C {lab_pin.sym} 3520 -520 0 1 {name=l131 lab=BLS}
C {lab_pin.sym} 3520 -550 0 1 {name=l132 lab=VSTOR}
T {four units, 0.56 uA} 3570 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -400 0 0 {name=MBLS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -430 0 1 {name=l133 lab=BLS}
C {lab_pin.sym} 3480 -400 0 0 {name=l134 lab=ONB}
C {lab_pin.sym} 3520 -370 0 1 {name=l135 lab=BLR}
C {lab_pin.sym} 3520 -400 0 1 {name=l136 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -100 0 0 {name=MCB0 L=4 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 1 {name=l137 lab=VSTOR}
C {lab_pin.sym} 3480 -100 0 0 {name=l138 lab=BLR}
C {lab_pin.sym} 3520 -70 0 1 {name=l139 lab=VSTOR}
C {lab_pin.sym} 3520 -100 0 1 {name=l140 lab=VSTOR}
T {ramp capacitor} 3570 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 150 0 0 {name=MBLR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 120 0 1 {name=l141 lab=BLR}
C {lab_pin.sym} 3480 150 0 0 {name=l142 lab=ONB}
C {lab_pin.sym} 3520 180 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3520 150 0 1 {name=l144 lab=VSS}
T {reset while ON is low} 3570 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -50 0 0 {name=MBA L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -80 0 1 {name=l145 lab=OBL}
C {lab_pin.sym} 4180 -50 0 0 {name=l146 lab=BLR}
C {lab_pin.sym} 4220 -20 0 1 {name=l147 lab=CSL}
C {lab_pin.sym} 4220 -50 0 1 {name=l148 lab=VSS}
T {NMOS pair, ramp against VREFB} 4270 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -50 0 0 {name=MBB L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 -80 0 1 {name=l149 lab=DL}
C {lab_pin.sym} 4480 -50 0 0 {name=l150 lab=VREFB}
C {lab_pin.sym} 4520 -20 0 1 {name=l151 lab=CSL}
C {lab_pin.sym} 4520 -50 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4350 150 0 0 {name=MBTS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4370 120 0 1 {name=l153 lab=CSL}
C {lab_pin.sym} 4330 150 0 0 {name=l154 lab=ONE}
C {lab_pin.sym} 4370 180 0 1 {name=l155 lab=BTS}
C {lab_pin.sym} 4370 150 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4350 300 0 0 {name=MBT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4370 270 0 1 {name=l157 lab=BTS}
C {lab_pin.sym} 4330 300 0 0 {name=l158 lab=IBI}
C {lab_pin.sym} 4370 330 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 4370 300 0 1 {name=l160 lab=VSS}
T {tail, half of IBI} 4420 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 -250 0 0 {name=MBLD L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 -280 0 1 {name=l161 lab=VSTOR}
C {lab_pin.sym} 4480 -250 0 0 {name=l162 lab=DL}
C {lab_pin.sym} 4520 -220 0 1 {name=l163 lab=DL}
C {lab_pin.sym} 4520 -250 0 1 {name=l164 lab=VSTOR}
T {mirror load} 4570 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -250 0 0 {name=MBLM L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4220 -280 0 1 {name=l165 lab=VSTOR}
C {lab_pin.sym} 4180 -250 0 0 {name=l166 lab=DL}
C {lab_pin.sym} 4220 -220 0 1 {name=l167 lab=OBL}
C {lab_pin.sym} 4220 -250 0 1 {name=l168 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3950 -250 0 0 {name=MBDR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3970 -280 0 1 {name=l169 lab=VSTOR}
C {lab_pin.sym} 3930 -250 0 0 {name=l170 lab=ONE}
C {lab_pin.sym} 3970 -220 0 1 {name=l171 lab=OBL}
C {lab_pin.sym} 3970 -250 0 1 {name=l172 lab=VSTOR}
T {holds OBL high while ON is low} 4020 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 -250 0 0 {name=MIB1P L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -280 0 1 {name=l173 lab=VSTOR}
C {lab_pin.sym} 4780 -250 0 0 {name=l174 lab=OBL}
C {lab_pin.sym} 4820 -220 0 1 {name=l175 lab=BLD}
C {lab_pin.sym} 4820 -250 0 1 {name=l176 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -100 0 0 {name=MIB1N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4820 -130 0 1 {name=l177 lab=BLD}
C {lab_pin.sym} 4780 -100 0 0 {name=l178 lab=OBL}
C {lab_pin.sym} 4820 -70 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4820 -100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 -250 0 0 {name=MIB2P L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5120 -280 0 1 {name=l181 lab=VSTOR}
C {lab_pin.sym} 5080 -250 0 0 {name=l182 lab=BLD}
C {lab_pin.sym} 5120 -220 0 1 {name=l183 lab=BLDB}
C {lab_pin.sym} 5120 -250 0 1 {name=l184 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5100 -100 0 0 {name=MIB2N L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5120 -130 0 1 {name=l185 lab=BLDB}
C {lab_pin.sym} 5080 -100 0 0 {name=l186 lab=BLD}
C {lab_pin.sym} 5120 -70 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 5120 -100 0 1 {name=l188 lab=VSS}
T {enables and output} 5480 -530 0 0 0.3 0.3 {}
T {5 V gates at L=1 for leakage, the ILIM NOR sized for a latch input} 5480 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 -400 0 0 {name=MLONPA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 -430 0 1 {name=l189 lab=VSTOR}
C {lab_pin.sym} 5480 -400 0 0 {name=l190 lab=ON}
C {lab_pin.sym} 5520 -370 0 1 {name=l191 lab=ONB}
C {lab_pin.sym} 5520 -400 0 1 {name=l192 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 -400 0 0 {name=MLONPB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5720 -430 0 1 {name=l193 lab=VSTOR}
C {lab_pin.sym} 5680 -400 0 0 {name=l194 lab=RUN}
C {lab_pin.sym} 5720 -370 0 1 {name=l195 lab=ONB}
C {lab_pin.sym} 5720 -400 0 1 {name=l196 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 -250 0 0 {name=MLONNA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 -280 0 1 {name=l197 lab=ONB}
C {lab_pin.sym} 5480 -250 0 0 {name=l198 lab=ON}
C {lab_pin.sym} 5520 -220 0 1 {name=l199 lab=MLONM}
C {lab_pin.sym} 5520 -250 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 -100 0 0 {name=MLONNB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 -130 0 1 {name=l201 lab=MLONM}
C {lab_pin.sym} 5480 -100 0 0 {name=l202 lab=RUN}
C {lab_pin.sym} 5520 -70 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 5520 -100 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 -400 0 0 {name=MIONP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -430 0 1 {name=l205 lab=VSTOR}
C {lab_pin.sym} 6380 -400 0 0 {name=l206 lab=ONB}
C {lab_pin.sym} 6420 -370 0 1 {name=l207 lab=ONE}
C {lab_pin.sym} 6420 -400 0 1 {name=l208 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 -250 0 0 {name=MIONN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -280 0 1 {name=l209 lab=ONE}
C {lab_pin.sym} 6380 -250 0 0 {name=l210 lab=ONB}
C {lab_pin.sym} 6420 -220 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 6420 -250 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5950 -400 0 0 {name=MIBKP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 -430 0 1 {name=l213 lab=VSTOR}
C {lab_pin.sym} 5930 -400 0 0 {name=l214 lab=BUCK}
C {lab_pin.sym} 5970 -370 0 1 {name=l215 lab=BUCKB}
C {lab_pin.sym} 5970 -400 0 1 {name=l216 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5950 -250 0 0 {name=MIBKN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 -280 0 1 {name=l217 lab=BUCKB}
C {lab_pin.sym} 5930 -250 0 0 {name=l218 lab=BUCK}
C {lab_pin.sym} 5970 -220 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 5970 -250 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 0 0 0 {name=MLEBPA L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 1 {name=l221 lab=VSTOR}
C {lab_pin.sym} 5480 0 0 0 {name=l222 lab=ONB}
C {lab_pin.sym} 5520 30 0 1 {name=l223 lab=MLEBM}
C {lab_pin.sym} 5520 0 0 1 {name=l224 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 150 0 0 {name=MLEBPB L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 120 0 1 {name=l225 lab=MLEBM}
C {lab_pin.sym} 5480 150 0 0 {name=l226 lab=BUCK}
C {lab_pin.sym} 5520 180 0 1 {name=l227 lab=EBB}
C {lab_pin.sym} 5520 150 0 1 {name=l228 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 300 0 0 {name=MLEBNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 270 0 1 {name=l229 lab=EBB}
C {lab_pin.sym} 5480 300 0 0 {name=l230 lab=ONB}
C {lab_pin.sym} 5520 330 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 5520 300 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 300 0 0 {name=MLEBNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5720 270 0 1 {name=l233 lab=EBB}
C {lab_pin.sym} 5680 300 0 0 {name=l234 lab=BUCK}
C {lab_pin.sym} 5720 330 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 5720 300 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5950 0 0 0 {name=MIEBP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 -30 0 1 {name=l237 lab=VSTOR}
C {lab_pin.sym} 5930 0 0 0 {name=l238 lab=EBB}
C {lab_pin.sym} 5970 30 0 1 {name=l239 lab=EBBB}
C {lab_pin.sym} 5970 0 0 1 {name=l240 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5950 150 0 0 {name=MIEBN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 120 0 1 {name=l241 lab=EBBB}
C {lab_pin.sym} 5930 150 0 0 {name=l242 lab=EBB}
C {lab_pin.sym} 5970 180 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 5970 150 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 0 0 0 {name=MLEKPA L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 1 {name=l245 lab=VSTOR}
C {lab_pin.sym} 6380 0 0 0 {name=l246 lab=ONB}
C {lab_pin.sym} 6420 30 0 1 {name=l247 lab=MLEKM}
C {lab_pin.sym} 6420 0 0 1 {name=l248 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 150 0 0 {name=MLEKPB L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 120 0 1 {name=l249 lab=MLEKM}
C {lab_pin.sym} 6380 150 0 0 {name=l250 lab=BUCKB}
C {lab_pin.sym} 6420 180 0 1 {name=l251 lab=EBK}
C {lab_pin.sym} 6420 150 0 1 {name=l252 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 300 0 0 {name=MLEKNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 270 0 1 {name=l253 lab=EBK}
C {lab_pin.sym} 6380 300 0 0 {name=l254 lab=ONB}
C {lab_pin.sym} 6420 330 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 6420 300 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 300 0 0 {name=MLEKNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6620 270 0 1 {name=l257 lab=EBK}
C {lab_pin.sym} 6580 300 0 0 {name=l258 lab=BUCKB}
C {lab_pin.sym} 6620 330 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 6620 300 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6850 0 0 0 {name=MIEKP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6870 -30 0 1 {name=l261 lab=VSTOR}
C {lab_pin.sym} 6830 0 0 0 {name=l262 lab=EBK}
C {lab_pin.sym} 6870 30 0 1 {name=l263 lab=EBKB}
C {lab_pin.sym} 6870 0 0 1 {name=l264 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6850 150 0 0 {name=MIEKN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6870 120 0 1 {name=l265 lab=EBKB}
C {lab_pin.sym} 6830 150 0 0 {name=l266 lab=EBK}
C {lab_pin.sym} 6870 180 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 6870 150 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 500 0 0 {name=MLHBPA L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l269 lab=VSTOR}
C {lab_pin.sym} 5480 500 0 0 {name=l270 lab=TBB}
C {lab_pin.sym} 5520 530 0 1 {name=l271 lab=MLHBM}
C {lab_pin.sym} 5520 500 0 1 {name=l272 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 650 0 0 {name=MLHBPB L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 620 0 1 {name=l273 lab=MLHBM}
C {lab_pin.sym} 5480 650 0 0 {name=l274 lab=EBBB}
C {lab_pin.sym} 5520 680 0 1 {name=l275 lab=HITB}
C {lab_pin.sym} 5520 650 0 1 {name=l276 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 800 0 0 {name=MLHBNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5520 770 0 1 {name=l277 lab=HITB}
C {lab_pin.sym} 5480 800 0 0 {name=l278 lab=TBB}
C {lab_pin.sym} 5520 830 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 5520 800 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 800 0 0 {name=MLHBNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5720 770 0 1 {name=l281 lab=HITB}
C {lab_pin.sym} 5680 800 0 0 {name=l282 lab=EBBB}
C {lab_pin.sym} 5720 830 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 5720 800 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5950 500 0 0 {name=MLHKPA L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 470 0 1 {name=l285 lab=VSTOR}
C {lab_pin.sym} 5930 500 0 0 {name=l286 lab=TBKN}
C {lab_pin.sym} 5970 530 0 1 {name=l287 lab=MLHKM}
C {lab_pin.sym} 5970 500 0 1 {name=l288 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5950 650 0 0 {name=MLHKPB L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 620 0 1 {name=l289 lab=MLHKM}
C {lab_pin.sym} 5930 650 0 0 {name=l290 lab=EBKB}
C {lab_pin.sym} 5970 680 0 1 {name=l291 lab=HITK}
C {lab_pin.sym} 5970 650 0 1 {name=l292 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5950 800 0 0 {name=MLHKNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5970 770 0 1 {name=l293 lab=HITK}
C {lab_pin.sym} 5930 800 0 0 {name=l294 lab=TBKN}
C {lab_pin.sym} 5970 830 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 5970 800 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6150 800 0 0 {name=MLHKNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6170 770 0 1 {name=l297 lab=HITK}
C {lab_pin.sym} 6130 800 0 0 {name=l298 lab=EBKB}
C {lab_pin.sym} 6170 830 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 6170 800 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7300 0 0 0 {name=MITKP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7320 -30 0 1 {name=l301 lab=VSTOR}
C {lab_pin.sym} 7280 0 0 0 {name=l302 lab=TBK}
C {lab_pin.sym} 7320 30 0 1 {name=l303 lab=TBKN}
C {lab_pin.sym} 7320 0 0 1 {name=l304 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7300 150 0 0 {name=MITKN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7320 120 0 1 {name=l305 lab=TBKN}
C {lab_pin.sym} 7280 150 0 0 {name=l306 lab=TBK}
C {lab_pin.sym} 7320 180 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 7320 150 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 500 0 0 {name=MLANPA L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 470 0 1 {name=l309 lab=VSTOR}
C {lab_pin.sym} 6380 500 0 0 {name=l310 lab=HITB}
C {lab_pin.sym} 6420 530 0 1 {name=l311 lab=MLANM}
C {lab_pin.sym} 6420 500 0 1 {name=l312 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6400 650 0 0 {name=MLANPB L=1 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 620 0 1 {name=l313 lab=MLANM}
C {lab_pin.sym} 6380 650 0 0 {name=l314 lab=HITK}
C {lab_pin.sym} 6420 680 0 1 {name=l315 lab=ANYB}
C {lab_pin.sym} 6420 650 0 1 {name=l316 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 800 0 0 {name=MLANNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6420 770 0 1 {name=l317 lab=ANYB}
C {lab_pin.sym} 6380 800 0 0 {name=l318 lab=HITB}
C {lab_pin.sym} 6420 830 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 6420 800 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6600 800 0 0 {name=MLANNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6620 770 0 1 {name=l321 lab=ANYB}
C {lab_pin.sym} 6580 800 0 0 {name=l322 lab=HITK}
C {lab_pin.sym} 6620 830 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 6620 800 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6850 500 0 0 {name=MLILPA L=1 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6870 470 0 1 {name=l325 lab=VSTOR}
C {lab_pin.sym} 6830 500 0 0 {name=l326 lab=ANYB}
C {lab_pin.sym} 6870 530 0 1 {name=l327 lab=MLILM}
C {lab_pin.sym} 6870 500 0 1 {name=l328 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6850 650 0 0 {name=MLILPB L=1 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6870 620 0 1 {name=l329 lab=MLILM}
C {lab_pin.sym} 6830 650 0 0 {name=l330 lab=BLDB}
C {lab_pin.sym} 6870 680 0 1 {name=l331 lab=ILIM}
C {lab_pin.sym} 6870 650 0 1 {name=l332 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6850 800 0 0 {name=MLILNA L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 6870 770 0 1 {name=l333 lab=ILIM}
C {lab_pin.sym} 6830 800 0 0 {name=l334 lab=ANYB}
C {lab_pin.sym} 6870 830 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 6870 800 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7050 800 0 0 {name=MLILNB L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 7070 770 0 1 {name=l337 lab=ILIM}
C {lab_pin.sym} 7030 800 0 0 {name=l338 lab=BLDB}
C {lab_pin.sym} 7070 830 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 7070 800 0 1 {name=l340 lab=VSS}
