v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static three-input NAND for the control logic} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPA L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=B}
C {lab_pin.sym} 220 -70 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 220 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MPC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=C}
C {lab_pin.sym} 420 -70 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 420 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNA L=0.5 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l37 lab=Y}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l39 lab=STACK1}
C {lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MNB L=0.5 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l41 lab=STACK1}
C {lab_pin.sym} -20 250 0 0 {name=l42 lab=B}
C {lab_pin.sym} 20 280 0 1 {name=l43 lab=STACK2}
C {lab_pin.sym} 20 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MNC L=0.5 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=STACK2}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=C}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=VSS}
T {series stack at three times the inverter width} 60 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=C}
C {opin.sym} -400 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
