v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -970 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -940 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 -910 0 0 {name=p3 lab=VSS}
T {FB = 0.8 VOUT, one unit over four} 0 -420 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -100 0 0 {name=R1
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=FB}
C {lab_pin.sym} 80 -100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -100 0 0 {name=R2
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 -130 0 1 {name=l4 lab=FB}
C {lab_pin.sym} 260 -70 0 1 {name=l5 lab=TAP3}
C {lab_pin.sym} 240 -100 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -100 0 0 {name=R3
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=TAP3}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=TAP2}
C {lab_pin.sym} 400 -100 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -100 0 0 {name=R4
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 -130 0 1 {name=l10 lab=TAP2}
C {lab_pin.sym} 580 -70 0 1 {name=l11 lab=TAP1}
C {lab_pin.sym} 560 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -100 0 0 {name=R5
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -130 0 1 {name=l13 lab=TAP1}
C {lab_pin.sym} 740 -70 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l15 lab=VSS}
T {equal units, 3.1 Mohm each (L 3120 um),
97 nA from VOUT at 1.5 V, under the 100 nA budget} 100 -300 0 0 0.2 0.2 {}
T {end dummies, tied off} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 -100 0 0 {name=RD1
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 -130 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -100 -70 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -120 -100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -100 0 0 {name=RD2
L=3120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1000 -70 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=l21 lab=VSS}
