v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static two-input NAND for the control logic} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPA L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=B}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNA L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=STACK}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MNB L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=STACK}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=B}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=VSS}
T {series pair at twice the inverter width} 60 160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=B}
C {opin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
