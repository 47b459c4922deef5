ilim block trip: one long on-time in buck-boost at 2.2 V in and in buck at 3.0 V in, inductor current when ILIM rises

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
Rgtwbb gbbs gtwbb 20
Rgbbb gbbs gbbb 20
Vgpbb gpbbs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 2.5u 0 2.505u {vdd})
Rgtpbb gpbbs gtpbb 20
Vgpbk gpbks 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 5u 0 5.005u {vdd})
Rgtpbk gpbks gtpbk 20
Vgwbk gwbks 0 pwl(0 0 1u 0 1.005u {vdd} 5u {vdd} 5.005u 0)
Rgtwbk gwbks gtwbk 20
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
Xswbb vinpbb lx1bb lx2bb 0 gtnbb gtpbb gbbb snsnbb snspbb gtwbb vstor power_switches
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
Xswbk vinpbk lx1bk lx2bk 0 gtnbk gtpbk gbbk snsnbk snspbk gtwbk vstor power_switches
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
save v(vstor) v(onbb) v(onbk) v(ilimbb) v(ilimbk) i(vilbb) i(vilbk) i(vsbb) i(vsbk) i(vibibb) i(vibibk) v(xilbb.bldb) v(xilbk.bldb)
tran 1n 5.3u

let th = v(vstor)[0] / 2
let ton = 1u + 1.5n
let n_ok = 1

* ILIM low before ON and after ON falls
let pre_bb = 9
let pre_bk = 9
let post_bb = 9
let post_bk = 9
meas tran pre_bb max v(ilimbb) from=0.05u to=1.05u > /dev/null
meas tran pre_bk max v(ilimbk) from=0.05u to=1.05u > /dev/null
meas tran post_bb max v(ilimbb) from=2.6u to=5.3u > /dev/null
meas tran post_bk max v(ilimbk) from=5.1u to=5.3u > /dev/null
if pre_bb > 0.3 or pre_bk > 0.3 or post_bb > 0.3 or post_bk > 0.3
  let n_ok = 0
end

* trip and blanking times
let tbb = -1
let tbk = -1
let tblbb = -1
let tblbk = -1
meas tran tbb when v(ilimbb)=$&th rise=1 from=1u > /dev/null
meas tran tbk when v(ilimbk)=$&th rise=1 from=1u > /dev/null
meas tran tblbb when v(xilbb.bldb)=$&th fall=1 from=1u > /dev/null
meas tran tblbk when v(xilbk.bldb)=$&th fall=1 from=1u > /dev/null
if tbb < 0 or tbk < 0 or tblbb < 0 or tblbk < 0
  let n_ok = 0
end

* VSTOR current with ON high for a third of each period, plus IBI
let ion_bb = 0
let ion_bk = 0
let irun_bb = 0
let irun_bk = 0
let ibi_bb = 0
let ibi_bk = 0
let isbb = -i(vsbb)
let isbk = -i(vsbk)
meas tran ion_bb avg isbb from=$&ton to=1.65u > /dev/null
meas tran ion_bk avg isbk from=$&ton to=1.65u > /dev/null
meas tran irun_bb avg isbb from=2.8u to=3.5u > /dev/null
meas tran irun_bk avg isbk from=5.15u to=5.3u > /dev/null
meas tran ibi_bb avg i(vibibb) from=2.8u to=3.5u > /dev/null
meas tran ibi_bk avg i(vibibk) from=5.15u to=5.3u > /dev/null

* leakage while RUN is low
let idle_bb = 0
let idle_bk = 0
meas tran idle_bb avg isbb from=0.3u to=0.69u > /dev/null
meas tran idle_bk avg isbk from=0.3u to=0.69u > /dev/null

if n_ok > 0
  let ipk_bb = -1
  let ipk_bk = -1
  meas tran ipk_bb find i(vilbb) at=$&tbb > /dev/null
  meas tran ipk_bk find i(vilbk) at=$&tbk > /dev/null
  let trip_bb_ma = ipk_bb * 1e3
  let trip_buck_ma = ipk_bk * 1e3
  let blank_bb_ns = (tblbb - ton) * 1e9
  let blank_buck_ns = (tblbk - ton) * 1e9
  let supply_bb_ua = (ion_bb / 3 + irun_bb * 2 / 3 + ibi_bb) * 1e6
  let supply_buck_ua = (ion_bk / 3 + irun_bk * 2 / 3 + ibi_bk) * 1e6
  let ibi_ua = ibi_bb * 1e6
  let on_bb_ua = ion_bb * 1e6
  let on_buck_ua = ion_bk * 1e6
  let between_ua = irun_bb * 1e6
  let idle_na = idle_bb * 1e9
  if idle_bk > idle_bb
    let idle_na = idle_bk * 1e9
  end
  echo "trip_bb_ma = $&trip_bb_ma"
  echo "trip_buck_ma = $&trip_buck_ma"
  echo "blank_bb_ns = $&blank_bb_ns"
  echo "blank_buck_ns = $&blank_buck_ns"
  echo "supply_bb_ua = $&supply_bb_ua"
  echo "supply_buck_ua = $&supply_buck_ua"
  echo "on_bb_ua = $&on_bb_ua"
  echo "on_buck_ua = $&on_buck_ua"
  echo "between_ua = $&between_ua"
  echo "ibi_ua = $&ibi_ua"
  echo "idle_na = $&idle_na"
else
  echo "ilim_block_trip: ILIM did not trip once inside each on-time, no figures"
end
.endc
.end
