v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate drivers: tapered inverter chains, about five to one a stage} -400 -700 0 0 0.35 0.35 {}
T {TG PMOS gate, low when on: three stages into about 25 pF} -100 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -530 0 0 {name=MPP1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -560 0 1 {name=l1 lab=VSTOR}
C {lab_pin.sym} 180 -530 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 220 -500 0 1 {name=l3 lab=GTP1}
C {lab_pin.sym} 220 -530 0 1 {name=l4 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -370 0 0 {name=MNP1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -400 0 1 {name=l5 lab=GTP1}
C {lab_pin.sym} 180 -370 0 0 {name=l6 lab=ON}
C {lab_pin.sym} 220 -340 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -370 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -530 0 0 {name=MPP2 L=0.5 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 1 {name=l9 lab=VSTOR}
C {lab_pin.sym} 380 -530 0 0 {name=l10 lab=GTP1}
C {lab_pin.sym} 420 -500 0 1 {name=l11 lab=GTP2}
C {lab_pin.sym} 420 -530 0 1 {name=l12 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -370 0 0 {name=MNP2 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -400 0 1 {name=l13 lab=GTP2}
C {lab_pin.sym} 380 -370 0 0 {name=l14 lab=GTP1}
C {lab_pin.sym} 420 -340 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -370 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -530 0 0 {name=MPP3 L=0.5 W=180 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -560 0 1 {name=l17 lab=VSTOR}
C {lab_pin.sym} 580 -530 0 0 {name=l18 lab=GTP2}
C {lab_pin.sym} 620 -500 0 1 {name=l19 lab=GTP}
C {lab_pin.sym} 620 -530 0 1 {name=l20 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -370 0 0 {name=MNP3 L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -400 0 1 {name=l21 lab=GTP}
C {lab_pin.sym} 580 -370 0 0 {name=l22 lab=GTP2}
C {lab_pin.sym} 620 -340 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -370 0 1 {name=l24 lab=VSS}
T {TG NMOS gate: four stages into about 12 pF} -100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -80 0 0 {name=MPN1 L=0.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l25 lab=VSTOR}
C {lab_pin.sym} 180 -80 0 0 {name=l26 lab=ONBB}
C {lab_pin.sym} 220 -50 0 1 {name=l27 lab=GTN1}
C {lab_pin.sym} 220 -80 0 1 {name=l28 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 80 0 0 {name=MNN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l29 lab=GTN1}
C {lab_pin.sym} 180 80 0 0 {name=l30 lab=ONBB}
C {lab_pin.sym} 220 110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MPN2 L=0.5 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l33 lab=VSTOR}
C {lab_pin.sym} 380 -80 0 0 {name=l34 lab=GTN1}
C {lab_pin.sym} 420 -50 0 1 {name=l35 lab=GTN2}
C {lab_pin.sym} 420 -80 0 1 {name=l36 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 80 0 0 {name=MNN2 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l37 lab=GTN2}
C {lab_pin.sym} 380 80 0 0 {name=l38 lab=GTN1}
C {lab_pin.sym} 420 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -80 0 0 {name=MPN3 L=0.5 W=50 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l41 lab=VSTOR}
C {lab_pin.sym} 580 -80 0 0 {name=l42 lab=GTN2}
C {lab_pin.sym} 620 -50 0 1 {name=l43 lab=GTN3}
C {lab_pin.sym} 620 -80 0 1 {name=l44 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=MNN3 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l45 lab=GTN3}
C {lab_pin.sym} 580 80 0 0 {name=l46 lab=GTN2}
C {lab_pin.sym} 620 110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -80 0 0 {name=MPN4 L=0.5 W=150 nf=15 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l49 lab=VSTOR}
C {lab_pin.sym} 780 -80 0 0 {name=l50 lab=GTN3}
C {lab_pin.sym} 820 -50 0 1 {name=l51 lab=GTN}
C {lab_pin.sym} 820 -80 0 1 {name=l52 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=MNN4 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l53 lab=GTN}
C {lab_pin.sym} 780 80 0 0 {name=l54 lab=GTN3}
C {lab_pin.sym} 820 110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l56 lab=VSS}
T {boost gate: four stages into about 17 pF} -100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 370 0 0 {name=MPB1 L=0.5 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 340 0 1 {name=l57 lab=VSTOR}
C {lab_pin.sym} 180 370 0 0 {name=l58 lab=ONBB}
C {lab_pin.sym} 220 400 0 1 {name=l59 lab=GB1}
C {lab_pin.sym} 220 370 0 1 {name=l60 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 530 0 0 {name=MNB1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 500 0 1 {name=l61 lab=GB1}
C {lab_pin.sym} 180 530 0 0 {name=l62 lab=ONBB}
C {lab_pin.sym} 220 560 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 530 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 370 0 0 {name=MPB2 L=0.5 W=12.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 340 0 1 {name=l65 lab=VSTOR}
C {lab_pin.sym} 380 370 0 0 {name=l66 lab=GB1}
C {lab_pin.sym} 420 400 0 1 {name=l67 lab=GB2}
C {lab_pin.sym} 420 370 0 1 {name=l68 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 530 0 0 {name=MNB2 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l69 lab=GB2}
C {lab_pin.sym} 380 530 0 0 {name=l70 lab=GB1}
C {lab_pin.sym} 420 560 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 370 0 0 {name=MPB3 L=0.5 W=50 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 340 0 1 {name=l73 lab=VSTOR}
C {lab_pin.sym} 580 370 0 0 {name=l74 lab=GB2}
C {lab_pin.sym} 620 400 0 1 {name=l75 lab=GB3}
C {lab_pin.sym} 620 370 0 1 {name=l76 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 530 0 0 {name=MNB3 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l77 lab=GB3}
C {lab_pin.sym} 580 530 0 0 {name=l78 lab=GB2}
C {lab_pin.sym} 620 560 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 370 0 0 {name=MPB4 L=0.5 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 340 0 1 {name=l81 lab=VSTOR}
C {lab_pin.sym} 780 370 0 0 {name=l82 lab=GB3}
C {lab_pin.sym} 820 400 0 1 {name=l83 lab=GB}
C {lab_pin.sym} 820 370 0 1 {name=l84 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 530 0 0 {name=MNB4 L=0.5 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 500 0 1 {name=l85 lab=GB}
C {lab_pin.sym} 780 530 0 0 {name=l86 lab=GB3}
C {lab_pin.sym} 820 560 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 530 0 1 {name=l88 lab=VSS}
T {final stages sized for edges of about 10 ns at slow_cold} 900 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ON}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=ONBB}
C {opin.sym} -400 -480 0 0 {name=p5 lab=GTN}
C {opin.sym} -400 -450 0 0 {name=p6 lab=GTP}
C {opin.sym} -400 -420 0 0 {name=p7 lab=GB}
T {well-tie gate: NAND of GTP1 and GTP. It rises with GTP2, a stage before GTP starts
to fall, and falls only once GTP is high again, so the tie holds the well while LX1 falls} -100 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -780 0 0 {name=MPW1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -810 0 1 {name=lwmpw1220810 lab=VSTOR}
C {lab_pin.sym} 180 -780 0 0 {name=lwmpw1180780 lab=GTP1}
C {lab_pin.sym} 220 -750 0 1 {name=lwmpw1220750 lab=GTW}
C {lab_pin.sym} 220 -780 0 1 {name=lwmpw1220780 lab=VSTOR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -780 0 0 {name=MPW2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -810 0 1 {name=lwmpw2420810 lab=VSTOR}
C {lab_pin.sym} 380 -780 0 0 {name=lwmpw2380780 lab=GTP}
C {lab_pin.sym} 420 -750 0 1 {name=lwmpw2420750 lab=GTW}
C {lab_pin.sym} 420 -780 0 1 {name=lwmpw2420780 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -780 0 0 {name=MNW1 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -810 0 1 {name=lwmnw1620810 lab=GTW}
C {lab_pin.sym} 580 -780 0 0 {name=lwmnw1580780 lab=GTP1}
C {lab_pin.sym} 620 -750 0 1 {name=lwmnw1620750 lab=GTWS}
C {lab_pin.sym} 620 -780 0 1 {name=lwmnw1620780 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -780 0 0 {name=MNW2 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -810 0 1 {name=lwmnw2820810 lab=GTWS}
C {lab_pin.sym} 780 -780 0 0 {name=lwmnw2780780 lab=GTP}
C {lab_pin.sym} 820 -750 0 1 {name=lwmnw2820750 lab=VSS}
C {lab_pin.sym} 820 -780 0 1 {name=lwmnw2820780 lab=VSS}
C {opin.sym} -400 -390 0 0 {name=p8 lab=GTW}
