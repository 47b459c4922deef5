v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buck transmission gate, n-well switch, boost switch and the two sense fingers for the current limit} -100 -720 0 0 0.35 0.35 {}
T {TG NMOS half: 4.0 kohm um at 0.6 V in and VSTOR 2.5 V,
6 mm gives 0.7 ohm with room for wiring} 440 20 0 0 0.2 0.2 {}
T {TG PMOS half: 9.4 kohm um at VSG 2.5 V (fast_hot weakest),
12 mm gives 0.8 ohm at 2.5 V in} 440 -320 0 0 0.2 0.2 {}
T {well rest: NW at VSTOR between on-times, through a PMOS in its own
VSTOR well, so no ringing of LX1 can forward-bias the drain junction} 40 -640 0 0 0.2 0.2 {}
T {boost NMOS: 2.9 kohm um at VGS 2.5 V (fast_hot),
8 mm gives 0.37 ohm} 1040 20 0 0 0.2 0.2 {}
T {sense fingers: W/L 1/16000 of the boost switch
and 1/24000 of the TG PMOS, gates shared} 1240 -320 0 0 0.2 0.2 {}
T {LX nets: wide power straps, about 2 pF each} 520 260 0 0 0.2 0.2 {}
C {iopin.sym} -100 -600 0 0 {name=p1 lab=VINP}
C {iopin.sym} -100 -570 0 0 {name=p2 lab=LX1}
C {iopin.sym} -100 -540 0 0 {name=p3 lab=LX2}
C {iopin.sym} -100 -510 0 0 {name=p4 lab=VSS}
C {ipin.sym} -100 -470 0 0 {name=p5 lab=GTN}
C {ipin.sym} -100 -440 0 0 {name=p6 lab=GTP}
C {ipin.sym} -100 -410 0 0 {name=p7 lab=GB}
C {iopin.sym} -100 -370 0 0 {name=p8 lab=SNSN}
C {iopin.sym} -100 -340 0 0 {name=p9 lab=SNSP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MTN L=0.5 W=6000 nf=600 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=VINP}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=GTN}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=LX1}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MTP L=0.5 W=12000 nf=1200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VINP}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=GTP}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=LX1}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -540 0 0 {name=MWS L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 1 {name=l9 lab=VSTOR}
C {lab_pin.sym} 80 -540 0 0 {name=l10 lab=GTW}
C {lab_pin.sym} 120 -510 0 1 {name=l11 lab=NW}
C {lab_pin.sym} 120 -540 0 1 {name=l12 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MB L=0.5 W=8000 nf=800 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=LX2}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=GB}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MSN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=SNSN}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MSP L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l25 lab=VINP}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 lab=GTP}
C {lab_pin.sym} 1320 -270 0 1 {name=l27 lab=SNSP}
C {lab_pin.sym} 1320 -300 0 1 {name=l28 lab=NW}
C {capa.sym} 600 200 0 0 {name=Cw1 m=1 value=2p}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=LX1}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=VSS}
C {capa.sym} 800 200 0 0 {name=Cw2 m=1 value=2p}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=LX2}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=VSS}
T {well tie for the on-time: a transmission gate from VINP to NW.
Its NMOS half is driven by GTW, a driver stage ahead of GTP,
so the tie conducts before the PMOS gate starts to fall and
holds the well against the gate edge from 0.5 V in} 500 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=MWN L=0.5 W=600 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l620590w lab=VINP}
C {lab_pin.sym} 580 -560 0 0 {name=l580560w lab=GTW}
C {lab_pin.sym} 620 -530 0 1 {name=l620530w lab=NW}
C {lab_pin.sym} 620 -560 0 1 {name=l620560w lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -560 0 0 {name=MWP L=0.5 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l820590w lab=VINP}
C {lab_pin.sym} 780 -560 0 0 {name=l780560w lab=GTWB}
C {lab_pin.sym} 820 -530 0 1 {name=l820530w lab=NW}
C {lab_pin.sym} 820 -560 0 1 {name=l820560w lab=NW}
T {n-well to substrate: the well of MTP, MSP and the well switches,
about 100 um by 140 um} 1000 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1050 -560 0 0 {name=DW
model=model__parasitic__diode_pd2nw
area=14000
perim=480
spiceprefix=X
}
C {lab_pin.sym} 1050 -590 0 1 {name=l1050590w lab=NW}
C {lab_pin.sym} 1050 -530 0 1 {name=l1050530w lab=VSS}
C {ipin.sym} -100 -300 0 0 {name=p10 lab=GTW}
C {iopin.sym} -100 -270 0 0 {name=p11 lab=VSTOR}
T {GTWB for the tie's PMOS half} 500 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -780 0 0 {name=MPWB L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -810 0 1 {name=lwmpwb620810 lab=VSTOR}
C {lab_pin.sym} 580 -780 0 0 {name=lwmpwb580780 lab=GTW}
C {lab_pin.sym} 620 -750 0 1 {name=lwmpwb620750 lab=GTWB}
C {lab_pin.sym} 620 -780 0 1 {name=lwmpwb620780 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -780 0 0 {name=MNWB L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -810 0 1 {name=lwmnwb820810 lab=GTWB}
C {lab_pin.sym} 780 -780 0 0 {name=lwmnwb780780 lab=GTW}
C {lab_pin.sym} 820 -750 0 1 {name=lwmnwb820750 lab=VSS}
C {lab_pin.sym} 820 -780 0 1 {name=lwmnwb820780 lab=VSS}
