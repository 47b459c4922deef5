vref block: VREF overshoot and BIAS_OK release on VSTOR ramps from 0

.param ramp=100u

* Supply ramp through the source resistance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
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

foreach ramp 100u 1m 5m
  alterparam ramp = $ramp
  reset
  let tstop = $ramp + 4m
  tran 2u $&tstop

  * Final value from the last 0.2 ms, and proof that it no longer moves
  let t_end = tstop
  let t_final = tstop - 0.2m
  let t_before = tstop - 0.7m
  let t_before_end = tstop - 0.5m
  meas tran vref_final avg v(vref) from=$&t_final to=$&t_end
  meas tran vref_before avg v(vref) from=$&t_before to=$&t_before_end
  meas tran bias_ok_end find v(bias_ok) at=$&t_end
  meas tran vstor_end find v(vstor) at=$&t_end
  let drift = abs(vref_final - vref_before)

  * BIAS_OK must rise once, through half of the final rail
  let half = 0.5*vstor_end
  let above = v(bias_ok) gt half
  let rises = 0
  let index = 1
  while index < length(above)
    if above[index] > above[index - 1]
      let rises = rises + 1
    end
    let index = index + 1
  end

  if vref_final > 1.1 and drift < 0.0005 and bias_ok_end > 0.9*vstor_end and rises = 1
    meas tran t_rise when v(bias_ok)=$&half rise=1
    meas tran vref_at_rise find v(vref) at=$&t_rise
    meas tran vstor_at_rise find v(vstor) at=$&t_rise
    meas tran vref_peak max v(vref)
    let peak = 1000*(vref_peak - vref_final)
    if peak < 0
      let peak = 0
    end
    let error = 1000*(vref_at_rise - vref_final)
    let rise_ms = 1000*t_rise
    echo "overshoot_{$ramp}s_mv = $&peak"
    echo "error_at_bias_ok_{$ramp}s_mv = $&error"
    echo "bias_ok_rise_{$ramp}s_ms = $&rise_ms"
    echo "bias_ok_rise_{$ramp}s_vstor_v = $&vstor_at_rise"
  else
    echo "ramp $ramp: no settled start-up with one BIAS_OK rise: vref $&vref_final drift $&drift bias_ok $&bias_ok_end rises $&rises"
  end
end
.endc
.end
