ilim block limit: inductor current when ILIM rises, in buck-boost at 2.2 V in and in buck at 3.0 V in, for mismatch samples

.include ../spice/external_parts.spice

.param vin_bb = 2.2
.param vin_buck = {min(3.0, vdd)}

Vdd vstor 0 {vdd}
Vsbb vsbb 0 {vdd}
Vsbk vsbk 0 {vdd}

* RUN and ON from logic gates with 3 ns edges, one on-time per leg, ON 0.3 us after RUN
Vrun runs 0 pwl(0 0 0.7u 0 0.703u {vdd})
Rrun runs run 2k
Vonbb onbbs 0 pwl(0 0 1u 0 1.003u {vdd} 2.5u {vdd} 2.503u 0)
Ronbb onbbs onbb 2k
Vonbk onbks 0 pwl(0 0 1u 0 1.003u {vdd} 5u {vdd} 5.003u 0)
Ronbk onbks onbk 2k
Vbklo bklos 0 0
Rbklo bklos bucklo 2k
Vbkhi bkhis 0 {vdd}
Rbkhi bkhis buckhi 2k

* gate drives stand in for the drivers, 5 ns edges through 20 ohm
Vgbb gbbs 0 pwl(0 0 1u 0 1.005u {vdd} 2.5u {vdd} 2.505u 0)
Rgtnbb gbbs gtnbb 20
Rgbbb gbbs gbbb 20
Vgpbb gpbbs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 2.5u 0 2.505u {vdd})
Rgtpbb gpbbs gtpbb 20
Vgpbk gpbks 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 5u 0 5.005u {vdd})
Rgtpbk gpbks gtpbk 20
Rgtnbk gtnbk 0 20
Rgbbk gbbk 0 20

* an oscillator per leg gives VREFB and IBI, with VREF behind the reference filter
Vrefs refs 0 1.2
Rrefbb refs vrefbb 10meg
Crefbb vrefbb 0 10p
Rrefbk refs vrefbk 10meg
Crefbk vrefbk 0 10p
Xoscbb vstor 0 run vrefbb phibb vrefbbb ibmbb ibibbo osc
Xoscbk vstor 0 run vrefbk phibk vrefbbk ibmbk ibibko osc
Xibmbb ibmbb ibmbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xibmbk ibmbk ibmbk 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vibibb ibibbo ibibb 0
Vibibk ibibko ibibk 0

* buck-boost leg, both switches on
Vinbb vinbb 0 {vin_bb}
Xsrcbb vinbb vinpbb ext_source
Xswbb vinpbb lx1bb lx2bb 0 gtnbb gtpbb gbbb snsnbb snspbb power_switches
Vilbb lx1bb lx1lbb 0
Xlbb lx1lbb lx2bb ext_inductor
Xd1bb 0 lx1bb ext_schottky
Xd2bb lx2bb voutbb ext_schottky
Xcbb voutbb 0 ext_cout
Rldbb voutbb 0 1.5k
Xilbb vsbb 0 run onbb bucklo vrefbbb ibibb lx1bb lx2bb snsnbb snspbb ilimbb ilim

* buck leg, TG PMOS only
Vinbk vinbk 0 {vin_buck}
Xsrcbk vinbk vinpbk ext_source
Xswbk vinpbk lx1bk lx2bk 0 gtnbk gtpbk gbbk snsnbk snspbk power_switches
Vilbk lx1bk lx1lbk 0
Xlbk lx1lbk lx2bk ext_inductor
Xd1bk 0 lx1bk ext_schottky
Xd2bk lx2bk voutbk ext_schottky
Xcbk voutbk 0 ext_cout
Rldbk voutbk 0 1.5k
Xilbk vsbk 0 run onbk buckhi vrefbbk ibibk lx1bk lx2bk snsnbk snspbk ilimbk ilim

* sense and output routes, as at the top level
Cwsnbb snsnbb 0 50f
Cwspbb snspbb 0 50f
Cwilbb ilimbb 0 20f
Cwsnbk snsnbk 0 50f
Cwspbk snspbk 0 50f
Cwilbk ilimbk 0 20f

* ILIM drives a latch input in the control logic
Xlbbp ilimbbb ilimbb vstor vstor sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
Xlbbn ilimbbb ilimbb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Xlbkp ilimbkb ilimbk vstor vstor sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
Xlbkn ilimbkb ilimbk 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.ic v(voutbb)=1.5 v(voutbk)=1.5

.control
set num_threads=1
save v(vstor) v(ilimbb) v(ilimbk) i(vilbb) i(vilbk)
* tstep 1 ns also caps the step at 1 ns
tran 1n 4.6u

let th = v(vstor)[0] / 2

* ILIM low before ON, then one rise inside each on-time
let n_ok = 1
let pre_bb = 9
let pre_bk = 9
meas tran pre_bb max v(ilimbb) from=0.05u to=1.05u > /dev/null
meas tran pre_bk max v(ilimbk) from=0.05u to=1.05u > /dev/null
if pre_bb > 0.3 or pre_bk > 0.3
  let n_ok = 0
end
let tbb = -1
let tbk = -1
meas tran tbb when v(ilimbb)=$&th rise=1 from=1u > /dev/null
meas tran tbk when v(ilimbk)=$&th rise=1 from=1u > /dev/null
if tbb < 0 or tbk < 0
  let n_ok = 0
end

if n_ok > 0
  let ipk_bb = -1
  let ipk_bk = -1
  meas tran ipk_bb find i(vilbb) at=$&tbb > /dev/null
  meas tran ipk_bk find i(vilbk) at=$&tbk > /dev/null
  let trip_bb_ma = ipk_bb * 1e3
  let trip_buck_ma = ipk_bk * 1e3
  echo "trip_bb_ma = $&trip_bb_ma"
  echo "trip_buck_ma = $&trip_buck_ma"
else
  echo "ilim_block_limit: ILIM did not trip once inside each on-time, no figures"
end
.endc
.end
