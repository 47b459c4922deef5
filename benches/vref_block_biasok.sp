vref block: BIAS_OK threshold on a slow VSTOR ramp

* 5 ms ramp: slow against the level detector, fast enough for CST to lift the
* start-up node. On ramps of seconds the core starts from the DC path instead,
* which takes tens of ms at tt (vref_block_dcstart).
vsupply supply 0 pwl(0 0 5m {vdd})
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
save vstor bias_ok xbias.ng
tran 5u 6m

* First rising crossing of half the rail, the rail there, and the core's own start
let half = 0.5*v(vstor)
meas tran bias_ok_end find v(bias_ok) at=6m
meas tran vstor_end find v(vstor) at=6m
if bias_ok_end > 0.9*vstor_end
  meas tran t_rise when v(bias_ok)=half rise=1
  meas tran vstor_rise find v(vstor) at=t_rise
  meas tran t_core when v(xbias.ng)=0.8 rise=1
  meas tran vstor_core find v(vstor) at=t_core
  let early = v(bias_ok) * (time lt t_rise - 0.1m)
  let early_max = vecmax(early)
  echo "bias_ok_threshold_v = $&vstor_rise"
  echo "core_start_vstor_v = $&vstor_core"
  echo "bias_ok_early_max_v = $&early_max"
else
  echo "BIAS_OK never rose: end $&bias_ok_end"
end
.endc
.end
