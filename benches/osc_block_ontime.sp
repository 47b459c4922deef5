osc block on-time: the first on-time and the next four in one burst, for mismatch samples

Vdd vstor 0 {vdd}

* RUN from a logic gate, 3 ns edges through its output resistance
Vrun runs 0 pwl(0 0 1u 0 1.003u {vdd})
Rrun runs run 2k

* reference filter as seen from VREF
Vrefs refs 0 1.2
Rref refs vref 10meg
Cref vref 0 10p

Xdut vstor 0 run vref phi vrefb ibm ibi osc

* next stages, as in osc_block_timing
Xphip phib phi vstor vstor sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xphin phib phi 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xvbm 0 vrefb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xvbi 0 vrefb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xibm ibm ibm 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xibi ibi ibi 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Cwphi phi 0 20f
Cwvrefb vrefb 0 30f
Cwibm ibm 0 20f
Cwibi ibi 0 20f

.control
set num_threads=1
save v(vstor) v(phi)
* tstep 1 ns also caps the step at 1 ns
tran 1n 15u

let th = v(vstor)[0] / 2

* five pulses, PHI low before RUN
let n_ok = 1
let vpre = -1
meas tran vpre max v(phi) from=0.2u to=0.99u > /dev/null
if vpre > 0.1 or vpre < 0
  let n_ok = 0
end
let tr1 = -1
let tf1 = -1
meas tran tr1 when v(phi)=$&th rise=1 > /dev/null
meas tran tf1 when v(phi)=$&th fall=1 > /dev/null
if tr1 < 0 or tf1 < tr1
  let n_ok = 0
end

* on-time of pulses 2 to 5
let sum_on = 0
let k = 2
while k <= 5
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

if n_ok > 0
  let first_on_us = (tf1 - tr1) * 1e6
  let on_us = sum_on / 4 * 1e6
  echo "first_on_us = $&first_on_us"
  echo "on_us = $&on_us"
else
  echo "osc_block_ontime: PHI did not give five pulses, no figures"
end
.endc
.end
