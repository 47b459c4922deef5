vref block: start-up with VSTOR ramping from 0 in 100 us

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vstor 1

xbias vstor 0 iptat icomp bias_ok bias_gen
xref vstor 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p

* Trim code 1000 at VSTOR level through 10 kohm
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* Next stages: comparator bias diode, a logic gate on BIAS_OK, two gates on VREF
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate 0 bias_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcomp_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vref bias_ok vstor
tran 2u 4m

* Final value from the last 0.2 ms, and proof that it no longer moves
meas tran vref_final avg v(vref) from=3.8m to=4m
meas tran vref_before avg v(vref) from=3.3m to=3.5m
meas tran bias_ok_final find v(bias_ok) at=4m
let drift = abs(vref_final - vref_before)

* Last moment VREF is outside 1 % of its final value
let band = abs(v(vref) - vref_final) - 0.01*vref_final
let outside = time * (band gt 0)
let settle = vecmax(outside)

* BIAS_OK must stay low until VSTOR is well above the core's own start
let early = v(bias_ok) * (v(vstor) lt 1.8)
let early_max = vecmax(early)

meas tran vstor_final find v(vstor) at=4m
if vref_final > 1.1 and drift < 0.0005 and bias_ok_final > 0.9*vstor_final
  let settle_ms = 1000*settle
  echo "vref_settle_ms = $&settle_ms"
  echo "vref_final_v = $&vref_final"
  echo "bias_ok_early_max_v = $&early_max"
  let half = 0.5*v(vstor)
  meas tran bias_ok_rise when v(bias_ok)=half rise=1
  meas tran vstor_at_rise find v(vstor) at=bias_ok_rise
  let rise_ms = 1000*bias_ok_rise
  echo "bias_ok_rise_ms = $&rise_ms"
  echo "bias_ok_rise_vstor_v = $&vstor_at_rise"
else
  echo "start-up did not settle: vref $&vref_final drift $&drift bias_ok $&bias_ok_final"
end
.endc
.end
