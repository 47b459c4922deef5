v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control logic: RUN flip-flop, mode latch, limit latch and switch gating} -400 -800 0 0 0.35 0.35 {}
T {BIAS_OK low holds RUN and the limit latch clear and the mode latch in buck} -400 -760 0 0 0.2 0.2 {}
T {input conditioning} -100 -660 0 0 0.2 0.2 {}
C {logic/logic_inv.sym} 0 -600 0 0 {name=XPHIB}
C {lab_pin.sym} -40 -600 0 0 {name=l1 lab=PHI}
C {lab_pin.sym} 40 -600 0 1 {name=l2 lab=PHIB}
C {lab_pin.sym} 0 -640 0 0 {name=l3 lab=VSTOR}
C {lab_pin.sym} 0 -560 0 0 {name=l4 lab=VSS}
C {logic/logic_inv.sym} 150 -600 0 0 {name=XPHIS}
C {lab_pin.sym} 110 -600 0 0 {name=l5 lab=PHIB}
C {lab_pin.sym} 190 -600 0 1 {name=l6 lab=PHIS}
C {lab_pin.sym} 150 -640 0 0 {name=l7 lab=VSTOR}
C {lab_pin.sym} 150 -560 0 0 {name=l8 lab=VSS}
C {logic/logic_nand2.sym} 300 -600 0 0 {name=XPRE}
C {lab_pin.sym} 260 -610 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 260 -590 0 0 {name=l10 lab=BIAS_OK}
C {lab_pin.sym} 340 -600 0 1 {name=l11 lab=PREB}
C {lab_pin.sym} 300 -640 0 0 {name=l12 lab=VSTOR}
C {lab_pin.sym} 300 -560 0 0 {name=l13 lab=VSS}
C {logic/logic_inv.sym} 450 -600 0 0 {name=XBUCKB}
C {lab_pin.sym} 410 -600 0 0 {name=l14 lab=BUCK}
C {lab_pin.sym} 490 -600 0 1 {name=l15 lab=BUCKB}
C {lab_pin.sym} 450 -640 0 0 {name=l16 lab=VSTOR}
C {lab_pin.sym} 450 -560 0 0 {name=l17 lab=VSS}
T {PHIS gates ON and PHID clears the limit latch. Both come from XPHIB,
so ON has seen PHI low some 40 ns before PHID falls, however slow the PHI edge} 80 -540 0 0 0.2 0.2 {}
T {RUN flip-flop: set by the level of EN once BIAS_OK is true,} -100 -400 0 0 0.2 0.2 {}
T {cleared when PHI falls (end of an on-time) with EN low} -100 -380 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 0 -300 0 0 {name=XF1}
C {lab_pin.sym} -40 -320 0 0 {name=l18 lab=PREB}
C {lab_pin.sym} -40 -300 0 0 {name=l19 lab=F4}
C {lab_pin.sym} -40 -280 0 0 {name=l20 lab=F2}
C {lab_pin.sym} 40 -300 0 1 {name=l21 lab=F1}
C {lab_pin.sym} 0 -340 0 0 {name=l22 lab=VSTOR}
C {lab_pin.sym} 0 -260 0 0 {name=l23 lab=VSS}
C {logic/logic_nand3.sym} 200 -300 0 0 {name=XF2}
C {lab_pin.sym} 160 -320 0 0 {name=l24 lab=BIAS_OK}
C {lab_pin.sym} 160 -300 0 0 {name=l25 lab=F1}
C {lab_pin.sym} 160 -280 0 0 {name=l26 lab=PHIB}
C {lab_pin.sym} 240 -300 0 1 {name=l27 lab=F2}
C {lab_pin.sym} 200 -340 0 0 {name=l28 lab=VSTOR}
C {lab_pin.sym} 200 -260 0 0 {name=l29 lab=VSS}
C {logic/logic_nand3.sym} 0 -150 0 0 {name=XF3}
C {lab_pin.sym} -40 -170 0 0 {name=l30 lab=F2}
C {lab_pin.sym} -40 -150 0 0 {name=l31 lab=PHIB}
C {lab_pin.sym} -40 -130 0 0 {name=l32 lab=F4}
C {lab_pin.sym} 40 -150 0 1 {name=l33 lab=F3}
C {lab_pin.sym} 0 -190 0 0 {name=l34 lab=VSTOR}
C {lab_pin.sym} 0 -110 0 0 {name=l35 lab=VSS}
C {logic/logic_nand3.sym} 200 -150 0 0 {name=XF4}
C {lab_pin.sym} 160 -170 0 0 {name=l36 lab=BIAS_OK}
C {lab_pin.sym} 160 -150 0 0 {name=l37 lab=F3}
C {lab_pin.sym} 160 -130 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 240 -150 0 1 {name=l39 lab=F4}
C {lab_pin.sym} 200 -190 0 0 {name=l40 lab=VSTOR}
C {lab_pin.sym} 200 -110 0 0 {name=l41 lab=VSS}
C {logic/logic_nand3.sym} 450 -300 0 0 {name=XF5}
C {lab_pin.sym} 410 -320 0 0 {name=l42 lab=PREB}
C {lab_pin.sym} 410 -300 0 0 {name=l43 lab=F2}
C {lab_pin.sym} 410 -280 0 0 {name=l44 lab=RUNB}
C {lab_pin.sym} 490 -300 0 1 {name=l45 lab=RUN}
C {lab_pin.sym} 450 -340 0 0 {name=l46 lab=VSTOR}
C {lab_pin.sym} 450 -260 0 0 {name=l47 lab=VSS}
C {logic/logic_nand3.sym} 450 -150 0 0 {name=XF6}
C {lab_pin.sym} 410 -170 0 0 {name=l48 lab=BIAS_OK}
C {lab_pin.sym} 410 -150 0 0 {name=l49 lab=F3}
C {lab_pin.sym} 410 -130 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 490 -150 0 1 {name=l51 lab=RUNB}
C {lab_pin.sym} 450 -190 0 0 {name=l52 lab=VSTOR}
C {lab_pin.sym} 450 -110 0 0 {name=l53 lab=VSS}
T {PHID: PHI with its fall delayed by about 40 ns} -100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 80 0 0 {name=MDP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l54 lab=VSTOR}
C {lab_pin.sym} -20 80 0 0 {name=l55 lab=PHIB}
C {lab_pin.sym} 20 110 0 1 {name=l56 lab=PHIDL}
C {lab_pin.sym} 20 80 0 1 {name=l57 lab=VSTOR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 230 0 0 {name=MDN L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l58 lab=PHIDL}
C {lab_pin.sym} -20 230 0 0 {name=l59 lab=PHIB}
C {lab_pin.sym} 20 260 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 160 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 130 0 1 {name=l62 lab=PHIDL}
C {lab_pin.sym} 150 190 0 1 {name=l63 lab=VSS}
C {logic/logic_inv.sym} 300 160 0 0 {name=XPD1}
C {lab_pin.sym} 260 160 0 0 {name=l64 lab=PHIDL}
C {lab_pin.sym} 340 160 0 1 {name=l65 lab=PHIBD}
C {lab_pin.sym} 300 120 0 0 {name=l66 lab=VSTOR}
C {lab_pin.sym} 300 200 0 0 {name=l67 lab=VSS}
C {logic/logic_nand2.sym} 450 160 0 0 {name=XPD2}
C {lab_pin.sym} 410 150 0 0 {name=l68 lab=PHIB}
C {lab_pin.sym} 410 170 0 0 {name=l69 lab=PHIBD}
C {lab_pin.sym} 490 160 0 1 {name=l70 lab=PHID}
C {lab_pin.sym} 450 120 0 0 {name=l71 lab=VSTOR}
C {lab_pin.sym} 450 200 0 0 {name=l72 lab=VSS}
T {long NMOS sets the delay} 60 270 0 0 0.2 0.2 {}
T {RUND: RUN delayed by about 0.2 us on its rise, cleared at once with RUN} -100 360 0 0 0.2 0.2 {}
T {the resistor units match those of the mode comparator's divider} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=RR1
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l73 lab=RUN}
C {lab_pin.sym} 0 510 0 1 {name=l74 lab=RD1}
C {lab_pin.sym} -20 480 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 480 0 0 {name=RR2
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 450 0 1 {name=l76 lab=RD1}
C {lab_pin.sym} 100 510 0 1 {name=l77 lab=RD2}
C {lab_pin.sym} 80 480 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 480 0 0 {name=RR3
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 450 0 1 {name=l79 lab=RD2}
C {lab_pin.sym} 200 510 0 1 {name=l80 lab=RD3}
C {lab_pin.sym} 180 480 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 480 0 0 {name=RR4
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 450 0 1 {name=l82 lab=RD3}
C {lab_pin.sym} 300 510 0 1 {name=l83 lab=RD4}
C {lab_pin.sym} 280 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=RR5
L=249.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 450 0 1 {name=l85 lab=RD4}
C {lab_pin.sym} 400 510 0 1 {name=l86 lab=RCN}
C {lab_pin.sym} 380 480 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 620 0 0 {name=CR model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 590 0 1 {name=l88 lab=RCN}
C {lab_pin.sym} 550 650 0 1 {name=l89 lab=VSS}
C {logic/logic_inv.sym} 0 620 0 0 {name=XRI}
C {lab_pin.sym} -40 620 0 0 {name=l90 lab=RUN}
C {lab_pin.sym} 40 620 0 1 {name=l91 lab=RUNI}
C {lab_pin.sym} 0 580 0 0 {name=l92 lab=VSTOR}
C {lab_pin.sym} 0 660 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 620 0 0 {name=MRR L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 590 0 1 {name=l94 lab=RCN}
C {lab_pin.sym} 130 620 0 0 {name=l95 lab=RUNI}
C {lab_pin.sym} 170 650 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 170 620 0 1 {name=l97 lab=VSS}
C {logic/logic_inv.sym} 700 620 0 0 {name=XRD1}
C {lab_pin.sym} 660 620 0 0 {name=l98 lab=RCN}
C {lab_pin.sym} 740 620 0 1 {name=l99 lab=RCNB}
C {lab_pin.sym} 700 580 0 0 {name=l100 lab=VSTOR}
C {lab_pin.sym} 700 660 0 0 {name=l101 lab=VSS}
C {logic/logic_inv.sym} 850 620 0 0 {name=XRD2}
C {lab_pin.sym} 810 620 0 0 {name=l102 lab=RCNB}
C {lab_pin.sym} 890 620 0 1 {name=l103 lab=RCD}
C {lab_pin.sym} 850 580 0 0 {name=l104 lab=VSTOR}
C {lab_pin.sym} 850 660 0 0 {name=l105 lab=VSS}
C {logic/logic_nand2.sym} 1000 620 0 0 {name=XRD3}
C {lab_pin.sym} 960 610 0 0 {name=l106 lab=RUN}
C {lab_pin.sym} 960 630 0 0 {name=l107 lab=RCD}
C {lab_pin.sym} 1040 620 0 1 {name=l108 lab=RUNDB}
C {lab_pin.sym} 1000 580 0 0 {name=l109 lab=VSTOR}
C {lab_pin.sym} 1000 660 0 0 {name=l110 lab=VSS}
C {logic/logic_inv.sym} 1150 620 0 0 {name=XRD4}
C {lab_pin.sym} 1110 620 0 0 {name=l111 lab=RUNDB}
C {lab_pin.sym} 1190 620 0 1 {name=l112 lab=RUND}
C {lab_pin.sym} 1150 580 0 0 {name=l113 lab=VSTOR}
C {lab_pin.sym} 1150 660 0 0 {name=l114 lab=VSS}
T {burst started: set by the first off-time after RUND, cleared with RUN} 700 -660 0 0 0.2 0.2 {}
C {logic/logic_nand2.sym} 800 -580 0 0 {name=XS0}
C {lab_pin.sym} 760 -590 0 0 {name=l115 lab=RUND}
C {lab_pin.sym} 760 -570 0 0 {name=l116 lab=PHIB}
C {lab_pin.sym} 840 -580 0 1 {name=l117 lab=SSETB}
C {lab_pin.sym} 800 -620 0 0 {name=l118 lab=VSTOR}
C {lab_pin.sym} 800 -540 0 0 {name=l119 lab=VSS}
C {logic/logic_nand2.sym} 950 -580 0 0 {name=XS1}
C {lab_pin.sym} 910 -590 0 0 {name=l120 lab=SSETB}
C {lab_pin.sym} 910 -570 0 0 {name=l121 lab=STARTEDB}
C {lab_pin.sym} 990 -580 0 1 {name=l122 lab=STARTED}
C {lab_pin.sym} 950 -620 0 0 {name=l123 lab=VSTOR}
C {lab_pin.sym} 950 -540 0 0 {name=l124 lab=VSS}
C {logic/logic_nand2.sym} 1100 -580 0 0 {name=XS2}
C {lab_pin.sym} 1060 -590 0 0 {name=l125 lab=RUN}
C {lab_pin.sym} 1060 -570 0 0 {name=l126 lab=STARTED}
C {lab_pin.sym} 1140 -580 0 1 {name=l127 lab=STARTEDB}
C {lab_pin.sym} 1100 -620 0 0 {name=l128 lab=VSTOR}
C {lab_pin.sym} 1100 -540 0 0 {name=l129 lab=VSS}
T {mode latch: written from RUND on in the first on-time of a burst,} 700 -460 0 0 0.2 0.2 {}
T {and in every off-time once PHID has fallen. RUN clears RUND well before PHID falls} 700 -440 0 0 0.2 0.2 {}
C {logic/logic_nand2.sym} 800 -380 0 0 {name=XW1}
C {lab_pin.sym} 760 -390 0 0 {name=l130 lab=PHIS}
C {lab_pin.sym} 760 -370 0 0 {name=l131 lab=STARTEDB}
C {lab_pin.sym} 840 -380 0 1 {name=l132 lab=FIRSTB}
C {lab_pin.sym} 800 -420 0 0 {name=l133 lab=VSTOR}
C {lab_pin.sym} 800 -340 0 0 {name=l134 lab=VSS}
C {logic/logic_nand2.sym} 950 -380 0 0 {name=XW2}
C {lab_pin.sym} 910 -390 0 0 {name=l135 lab=FIRSTB}
C {lab_pin.sym} 910 -370 0 0 {name=l136 lab=PHID}
C {lab_pin.sym} 990 -380 0 1 {name=l137 lab=WRITE}
C {lab_pin.sym} 950 -420 0 0 {name=l138 lab=VSTOR}
C {lab_pin.sym} 950 -340 0 0 {name=l139 lab=VSS}
C {logic/logic_nand3.sym} 800 -250 0 0 {name=XM1}
C {lab_pin.sym} 760 -270 0 0 {name=l140 lab=BUCK}
C {lab_pin.sym} 760 -250 0 0 {name=l141 lab=RUND}
C {lab_pin.sym} 760 -230 0 0 {name=l142 lab=WRITE}
C {lab_pin.sym} 840 -250 0 1 {name=l143 lab=MSETB}
C {lab_pin.sym} 800 -290 0 0 {name=l144 lab=VSTOR}
C {lab_pin.sym} 800 -210 0 0 {name=l145 lab=VSS}
C {logic/logic_nand3.sym} 800 -120 0 0 {name=XM2}
C {lab_pin.sym} 760 -140 0 0 {name=l146 lab=BUCKB}
C {lab_pin.sym} 760 -120 0 0 {name=l147 lab=RUND}
C {lab_pin.sym} 760 -100 0 0 {name=l148 lab=WRITE}
C {lab_pin.sym} 840 -120 0 1 {name=l149 lab=MRESETB}
C {lab_pin.sym} 800 -160 0 0 {name=l150 lab=VSTOR}
C {lab_pin.sym} 800 -80 0 0 {name=l151 lab=VSS}
C {logic/logic_nand3.sym} 1000 -250 0 0 {name=XM3}
C {lab_pin.sym} 960 -270 0 0 {name=l152 lab=MSETB}
C {lab_pin.sym} 960 -250 0 0 {name=l153 lab=MODEB}
C {lab_pin.sym} 960 -230 0 0 {name=l154 lab=BIAS_OK}
C {lab_pin.sym} 1040 -250 0 1 {name=l155 lab=MODE}
C {lab_pin.sym} 1000 -290 0 0 {name=l156 lab=VSTOR}
C {lab_pin.sym} 1000 -210 0 0 {name=l157 lab=VSS}
C {logic/logic_nand2.sym} 1000 -120 0 0 {name=XM4}
C {lab_pin.sym} 960 -130 0 0 {name=l158 lab=MRESETB}
C {lab_pin.sym} 960 -110 0 0 {name=l159 lab=MODE}
C {lab_pin.sym} 1040 -120 0 1 {name=l160 lab=MODEB}
C {lab_pin.sym} 1000 -160 0 0 {name=l161 lab=VSTOR}
C {lab_pin.sym} 1000 -80 0 0 {name=l162 lab=VSS}
T {limit latch: set by ILIM in an on-time, cleared once PHID has fallen,} 700 0 0 0 0.2 0.2 {}
T {so the ON gate has seen PHI low before the latch lets it go} 700 20 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 800 100 0 0 {name=XL1}
C {lab_pin.sym} 760 80 0 0 {name=l163 lab=ILIM}
C {lab_pin.sym} 760 100 0 0 {name=l164 lab=PHI}
C {lab_pin.sym} 760 120 0 0 {name=l165 lab=BIAS_OK}
C {lab_pin.sym} 840 100 0 1 {name=l166 lab=LSETB}
C {lab_pin.sym} 800 60 0 0 {name=l167 lab=VSTOR}
C {lab_pin.sym} 800 140 0 0 {name=l168 lab=VSS}
C {logic/logic_nand2.sym} 1000 100 0 0 {name=XL2}
C {lab_pin.sym} 960 90 0 0 {name=l169 lab=LSETB}
C {lab_pin.sym} 960 110 0 0 {name=l170 lab=LIMB}
C {lab_pin.sym} 1040 100 0 1 {name=l171 lab=LIM}
C {lab_pin.sym} 1000 60 0 0 {name=l172 lab=VSTOR}
C {lab_pin.sym} 1000 140 0 0 {name=l173 lab=VSS}
C {logic/logic_nand3.sym} 1000 230 0 0 {name=XL3}
C {lab_pin.sym} 960 210 0 0 {name=l174 lab=PHID}
C {lab_pin.sym} 960 230 0 0 {name=l175 lab=BIAS_OK}
C {lab_pin.sym} 960 250 0 0 {name=l176 lab=LIM}
C {lab_pin.sym} 1040 230 0 1 {name=l177 lab=LIMB}
C {lab_pin.sym} 1000 190 0 0 {name=l178 lab=VSTOR}
C {lab_pin.sym} 1000 270 0 0 {name=l179 lab=VSS}
T {switch gating: the PMOS half in every pulse, the NMOS half} 1300 0 0 0 0.2 0.2 {}
T {and the boost switch only in buck-boost mode} 1300 20 0 0 0.2 0.2 {}
C {logic/logic_nand3.sym} 1400 100 0 0 {name=XO1}
C {lab_pin.sym} 1360 80 0 0 {name=l180 lab=RUN}
C {lab_pin.sym} 1360 100 0 0 {name=l181 lab=PHIS}
C {lab_pin.sym} 1360 120 0 0 {name=l182 lab=LIMB}
C {lab_pin.sym} 1440 100 0 1 {name=l183 lab=ONB}
C {lab_pin.sym} 1400 60 0 0 {name=l184 lab=VSTOR}
C {lab_pin.sym} 1400 140 0 0 {name=l185 lab=VSS}
C {logic/logic_inv.sym} 1600 100 0 0 {name=XO2}
C {lab_pin.sym} 1560 100 0 0 {name=l186 lab=ONB}
C {lab_pin.sym} 1640 100 0 1 {name=l187 lab=ON}
C {lab_pin.sym} 1600 60 0 0 {name=l188 lab=VSTOR}
C {lab_pin.sym} 1600 140 0 0 {name=l189 lab=VSS}
C {logic/logic_nand2.sym} 1400 250 0 0 {name=XO3}
C {lab_pin.sym} 1360 240 0 0 {name=l190 lab=ON}
C {lab_pin.sym} 1360 260 0 0 {name=l191 lab=MODEB}
C {lab_pin.sym} 1440 250 0 1 {name=l192 lab=ONBBB}
C {lab_pin.sym} 1400 210 0 0 {name=l193 lab=VSTOR}
C {lab_pin.sym} 1400 290 0 0 {name=l194 lab=VSS}
C {logic/logic_inv.sym} 1600 250 0 0 {name=XO4}
C {lab_pin.sym} 1560 250 0 0 {name=l195 lab=ONBBB}
C {lab_pin.sym} 1640 250 0 1 {name=l196 lab=ONBB}
C {lab_pin.sym} 1600 210 0 0 {name=l197 lab=VSTOR}
C {lab_pin.sym} 1600 290 0 0 {name=l198 lab=VSS}
C {iopin.sym} -400 -670 0 0 {name=p1 lab=VSTOR}
C {iopin.sym} -400 -640 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -610 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=BIAS_OK}
C {ipin.sym} -400 -550 0 0 {name=p5 lab=PHI}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=BUCK}
C {ipin.sym} -400 -490 0 0 {name=p7 lab=ILIM}
C {opin.sym} -400 -460 0 0 {name=p8 lab=RUN}
C {opin.sym} -400 -430 0 0 {name=p9 lab=MODE}
C {opin.sym} -400 -400 0 0 {name=p10 lab=ON}
C {opin.sym} -400 -370 0 0 {name=p11 lab=ONBB}
