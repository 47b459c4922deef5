v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref: VBE plus IPTAT R2, 4-bit trim and output filter} -900 -460 0 0 0.35 0.35 {}
C {iopin.sym} -900 -340 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -900 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -900 -280 0 0 {name=p3 lab=IPTAT}
C {ipin.sym} -900 -250 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -900 -220 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -900 -190 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -900 -130 0 0 {name=p9 lab=TEST_EN}
C {opin.sym} -900 -100 0 0 {name=p8 lab=VREF}
C {opin.sym} -900 -70 0 0 {name=p10 lab=VREF_TEST}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=CR W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 1 {name=l1 lab=IPTAT}
C {lab_pin.sym} -300 -370 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RF1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l3 lab=IPTAT}
C {lab_pin.sym} 0 -370 0 1 {name=l4 lab=RF_1}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -400 0 0 {name=RF2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 -430 0 1 {name=l6 lab=RF_1}
C {lab_pin.sym} 150 -370 0 1 {name=l7 lab=RF_2}
C {lab_pin.sym} 130 -400 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -400 0 0 {name=RF3 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=l9 lab=RF_2}
C {lab_pin.sym} 300 -370 0 1 {name=l10 lab=VREF}
C {lab_pin.sym} 280 -400 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CF W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l12 lab=VREF}
C {lab_pin.sym} 600 -370 0 1 {name=l13 lab=VSS}
T {CR 34x34 (2.4 pF) against the 33 Mohm seen into the R2 branch:
128 us at tt. RF 3 x 2000 um and CF 18x18 (0.7 pF) add a pole
near 40 kHz for what VSTOR couples into IPTAT} -360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R21 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l14 lab=IPTAT}
C {lab_pin.sym} 0 30 0 1 {name=l15 lab=R2_1}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 0 0 0 {name=R22 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 1 {name=l17 lab=R2_1}
C {lab_pin.sym} 150 30 0 1 {name=l18 lab=R2_2}
C {lab_pin.sym} 130 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R23 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l20 lab=R2_2}
C {lab_pin.sym} 300 30 0 1 {name=l21 lab=R2_3}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 0 0 0 {name=R24 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 1 {name=l23 lab=R2_3}
C {lab_pin.sym} 450 30 0 1 {name=l24 lab=R2_4}
C {lab_pin.sym} 430 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R25 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l26 lab=R2_4}
C {lab_pin.sym} 600 30 0 1 {name=l27 lab=R2_5}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 0 0 0 {name=R26 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -30 0 1 {name=l29 lab=R2_5}
C {lab_pin.sym} 750 30 0 1 {name=l30 lab=R2_6}
C {lab_pin.sym} 730 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R27 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l32 lab=R2_6}
C {lab_pin.sym} 900 30 0 1 {name=l33 lab=R2_7}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 0 0 0 {name=R28 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l35 lab=R2_7}
C {lab_pin.sym} 1050 30 0 1 {name=l36 lab=R2_8}
C {lab_pin.sym} 1030 0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R29 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l38 lab=R2_8}
C {lab_pin.sym} 1200 30 0 1 {name=l39 lab=R2_9}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 0 0 0 {name=R210 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -30 0 1 {name=l41 lab=R2_9}
C {lab_pin.sym} 1350 30 0 1 {name=l42 lab=R2_10}
C {lab_pin.sym} 1330 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R211 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l44 lab=R2_10}
C {lab_pin.sym} 1500 30 0 1 {name=l45 lab=R2_11}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 0 0 0 {name=R212 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -30 0 1 {name=l47 lab=R2_11}
C {lab_pin.sym} 1650 30 0 1 {name=l48 lab=R2_12}
C {lab_pin.sym} 1630 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R213 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l50 lab=R2_12}
C {lab_pin.sym} 1800 30 0 1 {name=l51 lab=R2_13}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 0 0 0 {name=R214 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 -30 0 1 {name=l53 lab=R2_13}
C {lab_pin.sym} 1950 30 0 1 {name=l54 lab=R2_14}
C {lab_pin.sym} 1930 0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=R215 L=1420 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l56 lab=R2_14}
C {lab_pin.sym} 2100 30 0 1 {name=l57 lab=T3}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=VSS}
T {R2: 14 x 2000 um + 1420 um of res_high_po_0p35, the unit of R1 in bias_gen:
IPTAT R2 sets the PTAT share, so VREF = 1.200 V at code 1000} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RT3 L=1880 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l59 lab=T3}
C {lab_pin.sym} 0 430 0 1 {name=l60 lab=T2}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l62 lab=T3}
C {lab_pin.sym} -20 700 0 0 {name=l63 lab=TN3}
C {lab_pin.sym} 20 730 0 1 {name=l64 lab=T2}
C {lab_pin.sym} 20 700 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=RT2 L=940 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l66 lab=T2}
C {lab_pin.sym} 200 430 0 1 {name=l67 lab=T1}
C {lab_pin.sym} 180 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 700 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l69 lab=T2}
C {lab_pin.sym} 180 700 0 0 {name=l70 lab=TN2}
C {lab_pin.sym} 220 730 0 1 {name=l71 lab=T1}
C {lab_pin.sym} 220 700 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RT1 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l73 lab=T1}
C {lab_pin.sym} 400 430 0 1 {name=l74 lab=T0}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l76 lab=T1}
C {lab_pin.sym} 380 700 0 0 {name=l77 lab=TN1}
C {lab_pin.sym} 420 730 0 1 {name=l78 lab=T0}
C {lab_pin.sym} 420 700 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RT0 L=235 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l80 lab=T0}
C {lab_pin.sym} 600 430 0 1 {name=l81 lab=E}
C {lab_pin.sym} 580 400 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 700 0 0 {name=MS0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l83 lab=T0}
C {lab_pin.sym} 580 700 0 0 {name=l84 lab=TN0}
C {lab_pin.sym} 620 730 0 1 {name=l85 lab=E}
C {lab_pin.sym} 620 700 0 1 {name=l86 lab=VSS}
T {RT: 235 um per LSB, 4.8 mV at 21 nA.
MS W=0.42 L=0.5: 8 kohm, 3 % of an LSB,
small so VSTOR ripple on its gate barely reaches E} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MIP0 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l87 lab=VSTOR}
C {lab_pin.sym} 980 400 0 0 {name=l88 lab=TRIM0}
C {lab_pin.sym} 1020 430 0 1 {name=l89 lab=TN0}
C {lab_pin.sym} 1020 400 0 1 {name=l90 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l91 lab=TN0}
C {lab_pin.sym} 980 600 0 0 {name=l92 lab=TRIM0}
C {lab_pin.sym} 1020 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 400 0 0 {name=MIP1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l95 lab=VSTOR}
C {lab_pin.sym} 1230 400 0 0 {name=l96 lab=TRIM1}
C {lab_pin.sym} 1270 430 0 1 {name=l97 lab=TN1}
C {lab_pin.sym} 1270 400 0 1 {name=l98 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 600 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l99 lab=TN1}
C {lab_pin.sym} 1230 600 0 0 {name=l100 lab=TRIM1}
C {lab_pin.sym} 1270 630 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1270 600 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MIP2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l103 lab=VSTOR}
C {lab_pin.sym} 1480 400 0 0 {name=l104 lab=TRIM2}
C {lab_pin.sym} 1520 430 0 1 {name=l105 lab=TN2}
C {lab_pin.sym} 1520 400 0 1 {name=l106 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l107 lab=TN2}
C {lab_pin.sym} 1480 600 0 0 {name=l108 lab=TRIM2}
C {lab_pin.sym} 1520 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 400 0 0 {name=MIP3 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l111 lab=VSTOR}
C {lab_pin.sym} 1730 400 0 0 {name=l112 lab=TRIM3}
C {lab_pin.sym} 1770 430 0 1 {name=l113 lab=TN3}
C {lab_pin.sym} 1770 400 0 1 {name=l114 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 600 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l115 lab=TN3}
C {lab_pin.sym} 1730 600 0 0 {name=l116 lab=TRIM3}
C {lab_pin.sym} 1770 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1770 600 0 1 {name=l118 lab=VSS}
T {switch drivers, minimum size} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l119 lab=E}
C {lab_pin.sym} -20 1200 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1200 0 0 {name=CE W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 1170 0 1 {name=l122 lab=E}
C {lab_pin.sym} -300 1230 0 1 {name=l123 lab=VSS}
T {CE 22x22 (1 pF): holds E
against switch-gate coupling} -360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1200 0 0 {name=R31 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 1 {name=l124 lab=E}
C {lab_pin.sym} 300 1230 0 1 {name=l125 lab=R3_1}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1200 0 0 {name=R32 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1170 0 1 {name=l127 lab=R3_1}
C {lab_pin.sym} 450 1230 0 1 {name=l128 lab=R3_2}
C {lab_pin.sym} 430 1200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=R33 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l130 lab=R3_2}
C {lab_pin.sym} 600 1230 0 1 {name=l131 lab=R3_3}
C {lab_pin.sym} 580 1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1200 0 0 {name=R34 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1170 0 1 {name=l133 lab=R3_3}
C {lab_pin.sym} 750 1230 0 1 {name=l134 lab=R3_4}
C {lab_pin.sym} 730 1200 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1200 0 0 {name=R35 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 1 {name=l136 lab=R3_4}
C {lab_pin.sym} 900 1230 0 1 {name=l137 lab=R3_5}
C {lab_pin.sym} 880 1200 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 1200 0 0 {name=R36 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1170 0 1 {name=l139 lab=R3_5}
C {lab_pin.sym} 1050 1230 0 1 {name=l140 lab=R3_6}
C {lab_pin.sym} 1030 1200 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=R37 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l142 lab=R3_6}
C {lab_pin.sym} 1200 1230 0 1 {name=l143 lab=R3_7}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 1200 0 0 {name=R38 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1170 0 1 {name=l145 lab=R3_7}
C {lab_pin.sym} 1350 1230 0 1 {name=l146 lab=R3_8}
C {lab_pin.sym} 1330 1200 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1200 0 0 {name=R39 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l148 lab=R3_8}
C {lab_pin.sym} 1500 1230 0 1 {name=l149 lab=R3_9}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 1200 0 0 {name=R310 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 1170 0 1 {name=l151 lab=R3_9}
C {lab_pin.sym} 1650 1230 0 1 {name=l152 lab=R3_10}
C {lab_pin.sym} 1630 1200 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1200 0 0 {name=R311 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l154 lab=R3_10}
C {lab_pin.sym} 1800 1230 0 1 {name=l155 lab=R3_11}
C {lab_pin.sym} 1780 1200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 1200 0 0 {name=R312 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 1170 0 1 {name=l157 lab=R3_11}
C {lab_pin.sym} 1950 1230 0 1 {name=l158 lab=R3_12}
C {lab_pin.sym} 1930 1200 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1200 0 0 {name=R313 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1170 0 1 {name=l160 lab=R3_12}
C {lab_pin.sym} 2100 1230 0 1 {name=l161 lab=R3_13}
C {lab_pin.sym} 2080 1200 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 1200 0 0 {name=R314 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2250 1170 0 1 {name=l163 lab=R3_13}
C {lab_pin.sym} 2250 1230 0 1 {name=l164 lab=R3_14}
C {lab_pin.sym} 2230 1200 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1200 0 0 {name=R315 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1170 0 1 {name=l166 lab=R3_14}
C {lab_pin.sym} 2400 1230 0 1 {name=l167 lab=R3_15}
C {lab_pin.sym} 2380 1200 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2550 1200 0 0 {name=R316 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2550 1170 0 1 {name=l169 lab=R3_15}
C {lab_pin.sym} 2550 1230 0 1 {name=l170 lab=R3_16}
C {lab_pin.sym} 2530 1200 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1400 0 0 {name=R317 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1370 0 1 {name=l172 lab=R3_16}
C {lab_pin.sym} 300 1430 0 1 {name=l173 lab=R3_17}
C {lab_pin.sym} 280 1400 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1400 0 0 {name=R318 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1370 0 1 {name=l175 lab=R3_17}
C {lab_pin.sym} 450 1430 0 1 {name=l176 lab=R3_18}
C {lab_pin.sym} 430 1400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1400 0 0 {name=R319 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 1 {name=l178 lab=R3_18}
C {lab_pin.sym} 600 1430 0 1 {name=l179 lab=R3_19}
C {lab_pin.sym} 580 1400 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1400 0 0 {name=R320 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1370 0 1 {name=l181 lab=R3_19}
C {lab_pin.sym} 750 1430 0 1 {name=l182 lab=R3_20}
C {lab_pin.sym} 730 1400 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1400 0 0 {name=R321 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1370 0 1 {name=l184 lab=R3_20}
C {lab_pin.sym} 900 1430 0 1 {name=l185 lab=R3_21}
C {lab_pin.sym} 880 1400 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 1400 0 0 {name=R322 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1370 0 1 {name=l187 lab=R3_21}
C {lab_pin.sym} 1050 1430 0 1 {name=l188 lab=R3_22}
C {lab_pin.sym} 1030 1400 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1400 0 0 {name=R323 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l190 lab=R3_22}
C {lab_pin.sym} 1200 1430 0 1 {name=l191 lab=R3_23}
C {lab_pin.sym} 1180 1400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 1400 0 0 {name=R324 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1370 0 1 {name=l193 lab=R3_23}
C {lab_pin.sym} 1350 1430 0 1 {name=l194 lab=R3_24}
C {lab_pin.sym} 1330 1400 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1400 0 0 {name=R325 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 0 1 {name=l196 lab=R3_24}
C {lab_pin.sym} 1500 1430 0 1 {name=l197 lab=R3_25}
C {lab_pin.sym} 1480 1400 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 1400 0 0 {name=R326 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 1370 0 1 {name=l199 lab=R3_25}
C {lab_pin.sym} 1650 1430 0 1 {name=l200 lab=R3_26}
C {lab_pin.sym} 1630 1400 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1400 0 0 {name=R327 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1370 0 1 {name=l202 lab=R3_26}
C {lab_pin.sym} 1800 1430 0 1 {name=l203 lab=R3_27}
C {lab_pin.sym} 1780 1400 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 1400 0 0 {name=R328 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 1370 0 1 {name=l205 lab=R3_27}
C {lab_pin.sym} 1950 1430 0 1 {name=l206 lab=R3_28}
C {lab_pin.sym} 1930 1400 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1400 0 0 {name=R329 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1370 0 1 {name=l208 lab=R3_28}
C {lab_pin.sym} 2100 1430 0 1 {name=l209 lab=R3_29}
C {lab_pin.sym} 2080 1400 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 1400 0 0 {name=R330 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2250 1370 0 1 {name=l211 lab=R3_29}
C {lab_pin.sym} 2250 1430 0 1 {name=l212 lab=R3_30}
C {lab_pin.sym} 2230 1400 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 1400 0 0 {name=R331 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1370 0 1 {name=l214 lab=R3_30}
C {lab_pin.sym} 2400 1430 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2380 1400 0 0 {name=l216 lab=VSS}
T {R3: 31 x 2000 um takes VBE/R3 from the PNP, which lowers the
zero-TC voltage to 1.200 V. R3 takes 9 nA, the PNP runs at 12 nA} 300 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 400 0 0 {name=MTIP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=ltMTIPd lab=VSTOR}
C {lab_pin.sym} 2780 400 0 0 {name=ltMTIPg lab=TEST_EN}
C {lab_pin.sym} 2820 430 0 1 {name=ltMTIPs lab=TEST_ENB}
C {lab_pin.sym} 2820 400 0 1 {name=ltMTIPb lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 600 0 0 {name=MTIN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=ltMTINd lab=TEST_ENB}
C {lab_pin.sym} 2780 600 0 0 {name=ltMTINg lab=TEST_EN}
C {lab_pin.sym} 2820 630 0 1 {name=ltMTINs lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=ltMTINb lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 400 0 0 {name=MTN1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=ltMTN1d lab=VREF}
C {lab_pin.sym} 3080 400 0 0 {name=ltMTN1g lab=TEST_EN}
C {lab_pin.sym} 3120 430 0 1 {name=ltMTN1s lab=TM}
C {lab_pin.sym} 3120 400 0 1 {name=ltMTN1b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 600 0 0 {name=MTP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=ltMTP1d lab=VREF}
C {lab_pin.sym} 3080 600 0 0 {name=ltMTP1g lab=TEST_ENB}
C {lab_pin.sym} 3120 630 0 1 {name=ltMTP1s lab=TM}
C {lab_pin.sym} 3120 600 0 1 {name=ltMTP1b lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=MTN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=ltMTN2d lab=TM}
C {lab_pin.sym} 3380 400 0 0 {name=ltMTN2g lab=TEST_EN}
C {lab_pin.sym} 3420 430 0 1 {name=ltMTN2s lab=VREF_TEST}
C {lab_pin.sym} 3420 400 0 1 {name=ltMTN2b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 600 0 0 {name=MTP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=ltMTP2d lab=TM}
C {lab_pin.sym} 3380 600 0 0 {name=ltMTP2g lab=TEST_ENB}
C {lab_pin.sym} 3420 630 0 1 {name=ltMTP2s lab=VREF_TEST}
C {lab_pin.sym} 3420 600 0 1 {name=ltMTP2b lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 400 0 0 {name=MTS L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=ltMTSd lab=TM}
C {lab_pin.sym} 3680 400 0 0 {name=ltMTSg lab=TEST_ENB}
C {lab_pin.sym} 3720 430 0 1 {name=ltMTSs lab=VSS}
C {lab_pin.sym} 3720 400 0 1 {name=ltMTSb lab=VSS}
T {VREF_TEST: two switches in series with TM held at VSS between them while
TEST_EN is low, so only MTN1 and its junctions touch VREF, whatever the pad does.
MTN1, MTP1 and MTS are long to cut their off current at fast_hot.
Read with a meter of at least 100 Gohm in parallel with up to 10 pF} 2780 200 0 0 0.2 0.2 {}
