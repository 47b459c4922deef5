vref block: VREF at trim codes 0000, 1000 and 1111

.param bit3=1 bit2=0 bit1=0 bit0=0

* Supply through the source resistance
vsupply supply 0 {vdd}
rsupply supply vstor 1

xbias vstor 0 iptat icomp bias_ok bias_gen
xref vstor 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p

* Trim inputs at VSTOR level through 10 kohm
vtrim3 t3 0 {bit3*vdd}
vtrim2 t2 0 {bit2*vdd}
vtrim1 t1 0 {bit1*vdd}
vtrim0 t0 0 {bit0*vdd}
rtrim3 t3 trim3 10k
rtrim2 t2 trim2 10k
rtrim1 t1 trim1 10k
rtrim0 t0 trim0 10k

* Next stages: comparator bias diode, a logic gate on BIAS_OK, two gates on VREF
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate 0 bias_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcomp_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vref bias_ok vstor
let codes = vector(3)
let ok = 1

* Each code starts from its own operating point. The transient proves that point
* is the running one: BIAS_OK high and VREF flat over the last 0.2 ms.
foreach code 0 8 15
  if $code = 0
    alterparam bit3 = 0
  else
    alterparam bit3 = 1
  end
  if $code = 15
    alterparam bit2 = 1
    alterparam bit1 = 1
    alterparam bit0 = 1
  else
    alterparam bit2 = 0
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  reset
  tran 2u 1m
  meas tran vref_end avg v(vref) from=0.9m to=1m
  meas tran vref_mid avg v(vref) from=0.7m to=0.8m
  meas tran bias_ok_end find v(bias_ok) at=1m
  meas tran vstor_end find v(vstor) at=1m
  let drift = abs(vref_end - vref_mid)
  if bias_ok_end < 0.9*vstor_end or vref_end < 1.0 or drift > 0.0002
    let ok = 0
    echo "code $code did not reach a settled running point: vref $&vref_end drift $&drift"
  end
  if $code = 0
    let codes[0] = vref_end
  end
  if $code = 8
    let codes[1] = vref_end
  end
  if $code = 15
    let codes[2] = vref_end
  end
end

if ok = 1
  let v0 = codes[0]
  let v8 = codes[1]
  let v15 = codes[2]
  let lsb = 1000*(v15 - v0)/15
  let low = 100*(v0/v8 - 1)
  let high = 100*(v15/v8 - 1)
  let span = 1000*(v15 - v0)
  echo "vref_code8_v = $&v8"
  echo "vref_code0_v = $&v0"
  echo "vref_code15_v = $&v15"
  echo "lsb_mv = $&lsb"
  echo "trim_span_mv = $&span"
  echo "trim_low_pct = $&low"
  echo "trim_high_pct = $&high"
end
.endc
.end
