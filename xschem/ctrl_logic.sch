v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control logic: RUN flip-flop, mode latch, limit latch and switch gating} -400 -700 0 0 0.35 0.35 {}
T {BIAS_OK low holds RUN, the mode latch (buck-boost) and the limit latch clear} -400 -660 0 0 0.2 0.2 {}
T {input conditioning} -100 -560 0 0 0.2 0.2 {}
C {logic/logic_inv.sym} 0 -500 0 0 {name=XPHIB}
C {lab_pin.sym} -40 -500 0 0 {name=l1 lab=PHI}
C {lab_pin.sym} 40 -500 0 1 {name=l2 lab=PHIB}
C {lab_pin.sym} 0 -540 0 0 {name=l3 lab=VSTOR}
C {lab_pin.sym} 0 -460 0 0 {name=l4 lab=VSS}
C {logic/logic_nand2.sym} 200 -500 0 0 {name=XPRE}
C {lab_pin.sym} 160 -510 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 160 -490 0 0 {name=l6 lab=BIAS_OK}
C {lab_pin.sym} 240 -500 0 1 {name=l7 lab=PREB}
C {lab_pin.sym} 200 -540 0 0 {name=l8 lab=VSTOR}
C {lab_pin.sym} 200 -460 0 0 {name=l9 lab=VSS}
C {logic/logic_inv.sym} 400 -500 0 0 {name=XBUCKB}
C {lab_pin.sym} 360 -500 0 0 {name=l10 lab=BUCK}
C {lab_pin.sym} 440 -500 0 1 {name=l11 lab=BUCKB}
C {lab_pin.sym} 400 -540 0 0 {name=l12 lab=VSTOR}
C {lab_pin.sym} 400 -460 0 0 {name=l13 lab=VSS}
T {RUN flip-flop: set by the level of EN once BIAS_OK is true,} -100 -400 0 0 0.2 0.2 {}
T {cleared when PHI falls (end of an on-time) with EN low} -100 -380 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 0 -300 0 0 {name=XF1}
C {lab_pin.sym} -40 -320 0 0 {name=l14 lab=PREB}
C {lab_pin.sym} -40 -300 0 0 {name=l15 lab=F4}
C {lab_pin.sym} -40 -280 0 0 {name=l16 lab=F2}
C {lab_pin.sym} 40 -300 0 1 {name=l17 lab=F1}
C {lab_pin.sym} 0 -340 0 0 {name=l18 lab=VSTOR}
C {lab_pin.sym} 0 -260 0 0 {name=l19 lab=VSS}
C {logic/logic_nand3.sym} 200 -300 0 0 {name=XF2}
C {lab_pin.sym} 160 -320 0 0 {name=l20 lab=BIAS_OK}
C {lab_pin.sym} 160 -300 0 0 {name=l21 lab=F1}
C {lab_pin.sym} 160 -280 0 0 {name=l22 lab=PHIB}
C {lab_pin.sym} 240 -300 0 1 {name=l23 lab=F2}
C {lab_pin.sym} 200 -340 0 0 {name=l24 lab=VSTOR}
C {lab_pin.sym} 200 -260 0 0 {name=l25 lab=VSS}
C {logic/logic_nand3.sym} 0 -150 0 0 {name=XF3}
C {lab_pin.sym} -40 -170 0 0 {name=l26 lab=F2}
C {lab_pin.sym} -40 -150 0 0 {name=l27 lab=PHIB}
C {lab_pin.sym} -40 -130 0 0 {name=l28 lab=F4}
C {lab_pin.sym} 40 -150 0 1 {name=l29 lab=F3}
C {lab_pin.sym} 0 -190 0 0 {name=l30 lab=VSTOR}
C {lab_pin.sym} 0 -110 0 0 {name=l31 lab=VSS}
C {logic/logic_nand3.sym} 200 -150 0 0 {name=XF4}
C {lab_pin.sym} 160 -170 0 0 {name=l32 lab=BIAS_OK}
C {lab_pin.sym} 160 -150 0 0 {name=l33 lab=F3}
C {lab_pin.sym} 160 -130 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 240 -150 0 1 {name=l35 lab=F4}
C {lab_pin.sym} 200 -190 0 0 {name=l36 lab=VSTOR}
C {lab_pin.sym} 200 -110 0 0 {name=l37 lab=VSS}
C {logic/logic_nand3.sym} 450 -300 0 0 {name=XF5}
C {lab_pin.sym} 410 -320 0 0 {name=l38 lab=PREB}
C {lab_pin.sym} 410 -300 0 0 {name=l39 lab=F2}
C {lab_pin.sym} 410 -280 0 0 {name=l40 lab=RUNB}
C {lab_pin.sym} 490 -300 0 1 {name=l41 lab=RUN}
C {lab_pin.sym} 450 -340 0 0 {name=l42 lab=VSTOR}
C {lab_pin.sym} 450 -260 0 0 {name=l43 lab=VSS}
C {logic/logic_nand3.sym} 450 -150 0 0 {name=XF6}
C {lab_pin.sym} 410 -170 0 0 {name=l44 lab=BIAS_OK}
C {lab_pin.sym} 410 -150 0 0 {name=l45 lab=F3}
C {lab_pin.sym} 410 -130 0 0 {name=l46 lab=RUN}
C {lab_pin.sym} 490 -150 0 1 {name=l47 lab=RUNB}
C {lab_pin.sym} 450 -190 0 0 {name=l48 lab=VSTOR}
C {lab_pin.sym} 450 -110 0 0 {name=l49 lab=VSS}
T {mode latch: transparent in the off-times of a burst, so the} 700 -400 0 0 0.2 0.2 {}
T {comparator is read only while the switches rest} 700 -380 0 0 0.2 0.2 {}
T {burst started: set by the first on-time, cleared with RUN, so the} 700 -560 0 0 0.2 0.2 {}
T {mode latch never opens in the gap before the first pulse} 700 -540 0 0 0.2 0.2 {}
C {logic/logic_nand2.sym} 800 -480 0 0 {name=XS1}
C {lab_pin.sym} 760 -490 0 0 {name=l501 lab=PHIB}
C {lab_pin.sym} 760 -470 0 0 {name=l502 lab=STARTEDB}
C {lab_pin.sym} 840 -480 0 1 {name=l503 lab=STARTED}
C {lab_pin.sym} 800 -520 0 0 {name=l504 lab=VSTOR}
C {lab_pin.sym} 800 -440 0 0 {name=l505 lab=VSS}
C {logic/logic_nand2.sym} 1000 -480 0 0 {name=XS2}
C {lab_pin.sym} 960 -490 0 0 {name=l506 lab=RUN}
C {lab_pin.sym} 960 -470 0 0 {name=l507 lab=STARTED}
C {lab_pin.sym} 1040 -480 0 1 {name=l508 lab=STARTEDB}
C {lab_pin.sym} 1000 -520 0 0 {name=l509 lab=VSTOR}
C {lab_pin.sym} 1000 -440 0 0 {name=l510 lab=VSS}
C {logic/logic_nand3.sym} 800 -300 0 0 {name=XM1}
C {lab_pin.sym} 760 -320 0 0 {name=l50 lab=BUCK}
C {lab_pin.sym} 760 -300 0 0 {name=l51 lab=STARTED}
C {lab_pin.sym} 760 -280 0 0 {name=l52 lab=PHIB}
C {lab_pin.sym} 840 -300 0 1 {name=l53 lab=MSETB}
C {lab_pin.sym} 800 -340 0 0 {name=l54 lab=VSTOR}
C {lab_pin.sym} 800 -260 0 0 {name=l55 lab=VSS}
C {logic/logic_nand3.sym} 800 -150 0 0 {name=XM2}
C {lab_pin.sym} 760 -170 0 0 {name=l56 lab=BUCKB}
C {lab_pin.sym} 760 -150 0 0 {name=l57 lab=STARTED}
C {lab_pin.sym} 760 -130 0 0 {name=l58 lab=PHIB}
C {lab_pin.sym} 840 -150 0 1 {name=l59 lab=MRESETB}
C {lab_pin.sym} 800 -190 0 0 {name=l60 lab=VSTOR}
C {lab_pin.sym} 800 -110 0 0 {name=l61 lab=VSS}
C {logic/logic_nand2.sym} 1000 -300 0 0 {name=XM3}
C {lab_pin.sym} 960 -310 0 0 {name=l62 lab=MSETB}
C {lab_pin.sym} 960 -290 0 0 {name=l63 lab=MODEB}
C {lab_pin.sym} 1040 -300 0 1 {name=l64 lab=MODE}
C {lab_pin.sym} 1000 -340 0 0 {name=l65 lab=VSTOR}
C {lab_pin.sym} 1000 -260 0 0 {name=l66 lab=VSS}
C {logic/logic_nand3.sym} 1000 -150 0 0 {name=XM4}
C {lab_pin.sym} 960 -170 0 0 {name=l67 lab=MRESETB}
C {lab_pin.sym} 960 -150 0 0 {name=l68 lab=MODE}
C {lab_pin.sym} 960 -130 0 0 {name=l69 lab=BIAS_OK}
C {lab_pin.sym} 1040 -150 0 1 {name=l70 lab=MODEB}
C {lab_pin.sym} 1000 -190 0 0 {name=l71 lab=VSTOR}
C {lab_pin.sym} 1000 -110 0 0 {name=l72 lab=VSS}
T {limit latch: set by ILIM in an on-time, cleared by the off-time} -100 0 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 0 100 0 0 {name=XL1}
C {lab_pin.sym} -40 80 0 0 {name=l73 lab=ILIM}
C {lab_pin.sym} -40 100 0 0 {name=l74 lab=PHI}
C {lab_pin.sym} -40 120 0 0 {name=l75 lab=BIAS_OK}
C {lab_pin.sym} 40 100 0 1 {name=l76 lab=LSETB}
C {lab_pin.sym} 0 60 0 0 {name=l77 lab=VSTOR}
C {lab_pin.sym} 0 140 0 0 {name=l78 lab=VSS}
C {logic/logic_nand2.sym} 200 100 0 0 {name=XL2}
C {lab_pin.sym} 160 90 0 0 {name=l79 lab=LSETB}
C {lab_pin.sym} 160 110 0 0 {name=l80 lab=LIMB}
C {lab_pin.sym} 240 100 0 1 {name=l81 lab=LIM}
C {lab_pin.sym} 200 60 0 0 {name=l82 lab=VSTOR}
C {lab_pin.sym} 200 140 0 0 {name=l83 lab=VSS}
C {logic/logic_nand3.sym} 200 250 0 0 {name=XL3}
C {lab_pin.sym} 160 230 0 0 {name=l84 lab=PHI}
C {lab_pin.sym} 160 250 0 0 {name=l85 lab=BIAS_OK}
C {lab_pin.sym} 160 270 0 0 {name=l86 lab=LIM}
C {lab_pin.sym} 240 250 0 1 {name=l87 lab=LIMB}
C {lab_pin.sym} 200 210 0 0 {name=l88 lab=VSTOR}
C {lab_pin.sym} 200 290 0 0 {name=l89 lab=VSS}
T {switch gating: the PMOS half in every pulse, the NMOS half} 600 0 0 0 0.2 0.2 {}
T {and the boost switch only in buck-boost mode} 600 20 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 700 100 0 0 {name=XO1}
C {lab_pin.sym} 660 80 0 0 {name=l90 lab=RUN}
C {lab_pin.sym} 660 100 0 0 {name=l91 lab=PHI}
C {lab_pin.sym} 660 120 0 0 {name=l92 lab=LIMB}
C {lab_pin.sym} 740 100 0 1 {name=l93 lab=ONB}
C {lab_pin.sym} 700 60 0 0 {name=l94 lab=VSTOR}
C {lab_pin.sym} 700 140 0 0 {name=l95 lab=VSS}
C {logic/logic_inv.sym} 900 100 0 0 {name=XO2}
C {lab_pin.sym} 860 100 0 0 {name=l96 lab=ONB}
C {lab_pin.sym} 940 100 0 1 {name=l97 lab=ON}
C {lab_pin.sym} 900 60 0 0 {name=l98 lab=VSTOR}
C {lab_pin.sym} 900 140 0 0 {name=l99 lab=VSS}
C {logic/logic_nand2.sym} 700 250 0 0 {name=XO3}
C {lab_pin.sym} 660 240 0 0 {name=l100 lab=ON}
C {lab_pin.sym} 660 260 0 0 {name=l101 lab=MODEB}
C {lab_pin.sym} 740 250 0 1 {name=l102 lab=ONBBB}
C {lab_pin.sym} 700 210 0 0 {name=l103 lab=VSTOR}
C {lab_pin.sym} 700 290 0 0 {name=l104 lab=VSS}
C {logic/logic_inv.sym} 900 250 0 0 {name=XO4}
C {lab_pin.sym} 860 250 0 0 {name=l105 lab=ONBBB}
C {lab_pin.sym} 940 250 0 1 {name=l106 lab=ONBB}
C {lab_pin.sym} 900 210 0 0 {name=l107 lab=VSTOR}
C {lab_pin.sym} 900 290 0 0 {name=l108 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=BIAS_OK}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=PHI}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=BUCK}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=ILIM}
C {opin.sym} -400 -390 0 0 {name=p8 lab=RUN}
C {opin.sym} -400 -360 0 0 {name=p9 lab=MODE}
C {opin.sym} -400 -330 0 0 {name=p10 lab=ON}
C {opin.sym} -400 -300 0 0 {name=p11 lab=ONBB}
