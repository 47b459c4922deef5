vref block: VREF_TEST reading error with the tester's meter, and the off switch's leakage into VREF

.param test=0 pad=0 probe=0

* Supply through the source resistance
vsupply supply 0 {vdd}
rsupply supply vstor 1

xbias vstor 0 iptat icomp bias_ok bias_gen
xref vstor 0 iptat trim3 trim2 trim1 trim0 test_en vref vref_test vref

* Trim code 1000 and TEST_EN at VSTOR level through 10 kohm
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
vtest testsrc 0 {test*vdd}
rtest testsrc test_en 10k

* Tester meter: 100 Gohm in parallel with 10 pF, returned to VSS or, to show that the pad's
* level does not matter while TEST_EN is low, to VSTOR
vpad padsrc 0 {pad*vdd}
rmeter vref_test padsrc 100G
cmeter vref_test padsrc 10p

* Next stages: comparator bias diode and the comparator's VREF gate capacitance
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cvref vref 0 30f

* Probe current drawn from VREF, which gives the output resistance and the last filter resistor
iprobe vref 0 {probe}

.options reltol=1e-7 vntol=1e-12 abstol=1e-18
.nodeset v(xbias.pg)=1.45 v(xbias.ng)=1.33 v(iptat)=1.2 v(vref)=1.2

.control
set num_threads=1
let ok = 1
let probe_a = 50e-12

* Operating points in use (pad low and high), with the probe current, and in test.
* Results go into vectors made before the first run, which outlive each run's plot.
let vref_at = vector(4)
let drop_at = vector(4)
let tester = vector(2)
foreach run 0 1 2 3
  if $run = 0
    alterparam test = 0
    alterparam pad = 0
    alterparam probe = 0
  end
  if $run = 1
    alterparam pad = 1
  end
  if $run = 2
    alterparam pad = 0
    alterparam probe = $&probe_a
  end
  if $run = 3
    alterparam test = 1
    alterparam probe = 0
  end
  reset
  op
  if v(bias_ok) < 0.9*v(vstor) or v(vref) < 1.1
    let ok = 0
    echo "run $run is not at the running point: vref $&v(vref) bias_ok $&v(bias_ok)"
  end
  let vref_at[$run] = v(vref)
  let drop_at[$run] = v(xref.rf_2) - v(vref)
  let tester[0] = v(vref_test)
end

if ok = 1
  let vref_use = vref_at[0]
  let r_out = (vref_at[0] - vref_at[2]) / probe_a
  let r_filter = (drop_at[2] - drop_at[0]) / probe_a
  let leak_low = drop_at[0] / r_filter
  let leak_high = drop_at[1] / r_filter
  let worst = max(abs(leak_low), abs(leak_high))
  let leak_pa = 1e12 * worst
  let shift_mv = 1e3 * worst * r_out
  let reading = tester[0]
  let reading_error_mv = 1e3 * abs(reading - vref_use)
  let loading_mv = 1e3 * (vref_use - vref_at[3])
  let r_out_mohm = 1e-6 * r_out
  let r_filter_mohm = 1e-6 * r_filter
  let leak_low_pa = 1e12 * leak_low
  let leak_high_pa = 1e12 * leak_high
  echo "vref_use_v = $&vref_use"
  echo "vref_test_v = $&reading"
  echo "reading_error_mv = $&reading_error_mv"
  echo "meter_loading_mv = $&loading_mv"
  echo "output_resistance_mohm = $&r_out_mohm"
  echo "filter_resistor_mohm = $&r_filter_mohm"
  echo "leak_pad_low_pa = $&leak_low_pa"
  echo "leak_pad_high_pa = $&leak_high_pa"
  echo "off_leak_pa = $&leak_pa"
  echo "off_shift_mv = $&shift_mv"
end
.endc
.end
