osc block timing: two bursts of RUN, on- and off-time, VREFB, VREF disturbance and supply current

Vdd vstor 0 {vdd}

* RUN from a logic gate, 3 ns edges through its output resistance
Vrun runs 0 pwl(0 0 1u 0 1.003u {vdd} 21u {vdd} 21.003u 0 30u 0 30.003u {vdd})
Rrun runs run 2k

* reference filter as seen from VREF
Vrefs refs 0 1.2
Rref refs vref 10meg
Cref vref 0 10p

Xdut vstor 0 run vref phi vrefb ibm ibi osc

* next stages, a logic gate on PHI, two comparator gates on VREFB, diode loads on IBM and IBI
Xphip phib phi vstor vstor sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xphin phib phi 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xvbm 0 vrefb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xvbi 0 vrefb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vibm ibm ibmd 0
Xibm ibmd ibmd 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vibi ibi ibid 0
Xibi ibid ibid 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* routes to those stages, as at the top level
Cwphi phi 0 20f
Cwvrefb vrefb 0 30f
Cwibm ibmd 0 20f
Cwibi ibid 0 20f

.control
set num_threads=1
save v(vstor) v(run) v(phi) v(vref) v(vrefb) i(vdd) i(vibm) i(vibi) v(xdut.ramp1) v(xdut.ramp2)
tran 1n 36u

let th = v(vstor)[0] / 2
let trun = 1u + 1.5n

* first burst, nine pulses and PHI low before RUN
let n_ok = 1
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tr9 = -1
let tf2 = -1
let tf9 = -1
let vpre = -1
meas tran vpre max v(phi) from=0.2u to=0.99u > /dev/null
meas tran tr1 when v(phi)=$&th rise=1 > /dev/null
meas tran tf1 when v(phi)=$&th fall=1 > /dev/null
meas tran tr2 when v(phi)=$&th rise=2 > /dev/null
meas tran tf2 when v(phi)=$&th fall=2 > /dev/null
meas tran tr9 when v(phi)=$&th rise=9 > /dev/null
meas tran tf9 when v(phi)=$&th fall=9 > /dev/null
if tr1 < 0 or tf1 < 0 or tr9 < 0 or tf9 < 0 or vpre > 0.1 or tr9 > 21u
  let n_ok = 0
end

* pulses of the second burst
let tr21 = -1
let tf21 = -1
let vgap = -1
meas tran vgap max v(phi) from=21.2u to=29.9u > /dev/null
meas tran tr21 when v(phi)=$&th rise=1 from=29.9u > /dev/null
meas tran tf21 when v(phi)=$&th fall=1 from=29.9u > /dev/null
if tr21 < 0 or tf21 < 0 or vgap > 0.1
  let n_ok = 0
end

* on-time as PHI high from its rise to its fall, averaged over pulses 2 to 9
let sum_on = 0
let k = 2
while k <= 9
  let trk = -1
  let tfk = -1
  meas tran trk when v(phi)=$&th rise=$&k > /dev/null
  meas tran tfk when v(phi)=$&th fall=$&k > /dev/null
  if trk < 0 or tfk < trk
    let n_ok = 0
  end
  let sum_on = sum_on + tfk - trk
  let k = k + 1
end

* VREFB against VREF in the burst, and 100 ns after RUN
let vb_hi = 0
let vb_lo = 0
let vb_avg = 0
let vr_avg = 0
meas tran vb_avg avg v(vrefb) from=5u to=20u > /dev/null
meas tran vr_avg avg v(vref) from=5u to=20u > /dev/null
meas tran vb_hi max v(vrefb) from=1.1015u to=20u > /dev/null
meas tran vb_lo min v(vrefb) from=1.1015u to=20u > /dev/null

* VREF disturbance over the whole run
let vr_hi = 0
let vr_lo = 0
meas tran vr_hi max v(vref) from=0 to=36u > /dev/null
meas tran vr_lo min v(vref) from=0 to=36u > /dev/null

* supply current less IBM and IBI, over whole periods, and idle
let iosc = -i(vdd) - i(vibm) - i(vibi)
let irun = 0
let iidle = 0
let ibm_avg = 0
let ibi_avg = 0
let ibm_100 = 0
meas tran irun avg iosc from=$&tr2 to=$&tr9 > /dev/null
meas tran iidle avg iosc from=26u to=29.9u > /dev/null
meas tran ibm_avg avg i(vibm) from=5u to=20u > /dev/null
meas tran ibi_avg avg i(vibi) from=5u to=20u > /dev/null
meas tran ibm_100 find i(vibm) at=1.1015u > /dev/null

* VREFB and IBM off and both capacitors empty while RUN is low
let vb_idle = 9
let ibm_idle = 9
let r1_idle = 9
let r2_idle = 9
meas tran r1_idle max v(xdut.ramp1) from=21.2u to=29.9u > /dev/null
meas tran r2_idle max v(xdut.ramp2) from=21.2u to=29.9u > /dev/null
meas tran vb_idle max v(vrefb) from=22u to=29.9u > /dev/null
meas tran ibm_idle avg i(vibm) from=26u to=29.9u > /dev/null

if n_ok > 0
  let start_ns = (tr1 - trun) * 1e9
  let first_on_us = (tf1 - tr1) * 1e6
  let restart_on_us = (tf21 - tr21) * 1e6
  let on_us = sum_on / 8 * 1e6
  let period = (tr9 - tr2) / 7
  let off_us = period * 1e6 - on_us
  let vrefb_err_mv = (vb_avg - vr_avg) * 1e3
  let dev_hi = (vb_hi - vr_avg) * 1e3
  let dev_lo = (vr_avg - vb_lo) * 1e3
  let vrefb_dev_100ns_mv = dev_hi
  if dev_lo > dev_hi
    let vrefb_dev_100ns_mv = dev_lo
  end
  let kick_hi = (vr_hi - 1.2) * 1e3
  let kick_lo = (1.2 - vr_lo) * 1e3
  let vref_kick_mv = kick_hi
  if kick_lo > kick_hi
    let vref_kick_mv = kick_lo
  end
  let run_ua = irun * 1e6
  let idle_na = iidle * 1e9
  let ibm_ua = ibm_avg * 1e6
  let ibi_ua = ibi_avg * 1e6
  let ibm_100ns_pct = (ibm_100 / ibm_avg - 1) * 100
  let vrefb_idle_mv = vb_idle * 1e3
  let ibm_idle_na = ibm_idle * 1e9
  let ramps_idle_mv = r1_idle * 1e3
  if r2_idle > r1_idle
    let ramps_idle_mv = r2_idle * 1e3
  end
  echo "start_ns = $&start_ns"
  echo "first_on_us = $&first_on_us"
  echo "restart_on_us = $&restart_on_us"
  echo "on_us = $&on_us"
  echo "off_us = $&off_us"
  echo "vrefb_err_mv = $&vrefb_err_mv"
  echo "vrefb_dev_100ns_mv = $&vrefb_dev_100ns_mv"
  echo "vref_kick_mv = $&vref_kick_mv"
  echo "run_ua = $&run_ua"
  echo "idle_na = $&idle_na"
  echo "ibm_ua = $&ibm_ua"
  echo "ibi_ua = $&ibi_ua"
  echo "ibm_100ns_pct = $&ibm_100ns_pct"
  echo "vrefb_idle_mv = $&vrefb_idle_mv"
  echo "ibm_idle_na = $&ibm_idle_na"
  echo "ramps_idle_mv = $&ramps_idle_mv"
else
  echo "osc_block_timing: PHI did not pulse as expected, no figures"
end
.endc
.end
