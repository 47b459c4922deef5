vref block: start-up from the zero-current state with VSTOR steady

* Supply through the source resistance, held at the corner voltage
vsupply supply 0 {vdd}
rsupply supply vstor 1

xbias vstor 0 iptat icomp bias_ok bias_gen
xref vstor 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p

* Trim code 1000
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* Next stages: comparator bias diode, a logic gate on BIAS_OK, two gates on VREF
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate 0 bias_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcomp_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* Zero-current state at t = 0: mirror gates at VSTOR, pair gates and the start-up node at ground
.ic v(xbias.pg)={vdd} v(xbias.ng)=0 v(xbias.x)=0 v(xbias.nr)=0 v(iptat)=0 v(vref)=0

.control
set num_threads=1
save vref bias_ok vstor xbias.ng xbias.x
tran 20u 200m
let final = vref[length(vref)-1]
meas tran vref_late find v(vref) at=190m
meas tran ng_start find v(xbias.ng) at=0
meas tran vref_start find v(vref) at=0
let band = abs(v(vref) - final) - 0.01*final
let outside = time * (band gt 0)
let settle = vecmax(outside)
let drift = abs(vref_late - final)
if ng_start < 0.05 and vref_start < 0.05 and final > 1.1 and drift < 0.001
  let settle_ms = 1000*settle
  echo "dcstart_vref_v = $&final"
  echo "dcstart_settle_ms = $&settle_ms"
  meas tran vref_peak max v(vref)
  let overshoot_mv = 1000*(vref_peak - final)
  if overshoot_mv < 0
    let overshoot_mv = 0
  end
  echo "dcstart_overshoot_mv = $&overshoot_mv"
  let half = 0.5*v(vstor)
  meas tran bias_ok_rise when v(bias_ok)=half rise=1
  let bias_ok_ms = 1000*bias_ok_rise
  echo "dcstart_bias_ok_ms = $&bias_ok_ms"
else
  echo "zero-state start failed or did not settle: start ng $&ng_start vref $&vref_start, final $&final"
end
.endc
.end
