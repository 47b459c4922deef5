mode_comp trips, hysteresis and settling after RUN

Vstor vstor 0 {vdd}
.param vrefb = 1.2

* RUN: single pulses and one long burst, then a pulse train for the sampled trip
Vrun1 runa 0 pwl(0 0 5u 0 5.01u {vdd} 7u {vdd} 7.01u 0 12u 0 12.01u {vdd} 14u {vdd} 14.01u 0
+ 20u 0 20.01u {vdd} 425u {vdd} 425.01u 0)
Vrun2 runsrc runa pulse(0 {vdd} 430u 10n 10n 0.49u 1.5u)
Rrun runsrc run 10k

* oscillator stand-ins: VREFB buffer (20 kohm) and IBM, both settled within 0.1 us of RUN
Rctl run runctl 20k
Cctl runctl 0 1p
Brefb refbsrc 0 v = {vrefb} * v(runctl) / {vdd}
Rrefb refbsrc vrefb 20k
Bibm vstor ibm i = 1u * v(runctl) / {vdd}

* VIN: 2.5 V, 1.9 V, a 2 mV/us triangle from 2.0 V to 2.4 V under one burst,
* then a 2 mV/us ramp from 2.0 V to 2.45 V under the pulse train
Vin vinsrc 0 pwl(0 2.5 8u 2.5 9u 1.9 15u 1.9 19u 2.0 22u 2.0 222u 2.4 422u 2.0 430u 2.0 655u 2.45 660u 2.45)
Rsrc vinsrc vin 1

xmode vstor 0 run vin vrefb ibm buck mode_comp

* BUCK load, the mode latch input
xloadn buckload buck 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xloadp buckload buck vstor vstor sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

.tran 5n 660u 0 20n
.save v(buck) v(vin) v(run) v(vstor)

.control
set num_threads=1
run
meas tran supply find v(vstor) at=1u
let half = supply / 2

* settling at 2.5 V in, and no buck pulse at 1.9 V in
meas tran buck_at_start find v(buck) at=4.9u
meas tran t_settle when v(buck)=$&half rise=1 from=5u to=7u
meas tran buck_late find v(buck) at=5.305u
meas tran buck_peak_low max v(buck) from=12u to=14.5u
if buck_at_start < half and buck_late > half and buck_peak_low < 0.1 * supply
  let settle_us = (t_settle - 5.005u) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "BUCK failed the single pulses"
end

* trips under one long burst
meas tran buck_burst_start find v(buck) at=24u
meas tran t_up when v(buck)=$&half rise=1 from=20u to=222u
meas tran t_down when v(buck)=$&half fall=1 from=222u to=424u
if buck_burst_start < half and t_up > 22u and t_down > t_up
  meas tran trip_rise_v find v(vin) at=$&t_up
  meas tran trip_fall_v find v(vin) at=$&t_down
  let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1000
  echo "trip_rise_v = $&trip_rise_v"
  echo "trip_fall_v = $&trip_fall_v"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "BUCK did not rise and fall under the burst"
end

* rising trip as the mode latch sees it: BUCK sampled 0.3 us after each RUN edge, taken at the
* first high sample after the last low one; then the same 0.2 us after RUN, where BUCK must
* already be valid
foreach delay 0.305 0.205
  let pulse = 0
  let last_low = -1
  while pulse < 150
    let t_sample = 430u + $delay * 1u + pulse * 1.5u
    meas tran buck_sample find v(buck) at=$&t_sample
    if buck_sample < half
      let last_low = pulse
    end
    let pulse = pulse + 1
  end
  if last_low >= 0 and last_low < 149
    let t_trip = 430u + $delay * 1u + (last_low + 1) * 1.5u
    meas tran sampled_trip find v(vin) at=$&t_trip
    if $delay > 0.3
      echo "trip_rise_sampled_v = $&sampled_trip"
    else
      echo "trip_rise_early_v = $&sampled_trip"
    end
  else
    echo "the sampled BUCK never changed from low to high"
  end
end
.endc
.end
