fb_comp trips, hysteresis, delay and VREF kick through fb_divider

Vstor vstor 0 {vdd}

* ICOMP stand-in: a VSTOR-referred source through a large resistor, about 10 nA
.param icomp = 10n
Rcomp vstor icomp {({vdd} - 0.75) / icomp}

* VREF behind the reference's own 10 Mohm, 10 pF filter
Vref vrefsrc 0 1.2
Rref vrefsrc vref 10meg
Cref vref 0 10p

* VOUT triangle, 0.1 mV/us, so 0.08 mV/us at FB
Vout vsrc 0 pwl(0 1.5625 50u 1.5625 862.5u 1.48125 1675u 1.5625)
Rsrc vsrc vout 1
xdiv vout fb 0 fb_divider
xcomp vstor 0 icomp fb vref en fb_comp

* EN load, an inverter of about 20 fF gate
xloadn enload en 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadp enload en vstor vstor sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* start from the EN-low state; a failed operating point would leave the latch mid-rail
.nodeset v(en)=0

.tran 0.5u 1675u 0 1u
.save v(fb) v(vref) v(en) v(vstor)

.control
set num_threads=1
run
meas tran supply find v(vstor) at=1u
let half = supply / 2
let diff = v(fb) - v(vref)
meas tran en_start find v(en) at=40u
meas tran t_rise when v(en)=$&half rise=1 from=50u
meas tran t_fall when v(en)=$&half fall=1 from=50u
if en_start < half and t_rise > 50u and t_fall > t_rise
  meas tran t_cross when diff=0 fall=1 from=50u

  * FB is read 2 us ahead of each EN edge, before the kick that the edge couples back into FB
  let t_low = t_rise - 2u
  let t_high = t_fall - 2u
  meas tran fb_low find v(fb) at=$&t_low
  meas tran ref_low find v(vref) at=$&t_low
  meas tran fb_high find v(fb) at=$&t_high
  meas tran ref_high find v(vref) at=$&t_high
  let trip_low_mv = (fb_low - ref_low) * 1000
  let trip_high_mv = (fb_high - ref_high) * 1000
  let hysteresis_mv = trip_high_mv - trip_low_mv
  let delay_us = (t_rise - t_cross) * 1e6
  echo "trip_low_mv = $&trip_low_mv"
  echo "trip_high_mv = $&trip_high_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "delay_us = $&delay_us"

  * VREF excursion from 2 us before each EN edge to 40 us after it
  let before_rise = t_rise - 2u
  let after_rise = t_rise + 40u
  let before_fall = t_fall - 2u
  let after_fall = t_fall + 40u
  meas tran ref_rise0 find v(vref) at=$&before_rise
  meas tran ref_fall0 find v(vref) at=$&before_fall
  let shift_rise = abs(v(vref) - ref_rise0)
  let shift_fall = abs(v(vref) - ref_fall0)
  meas tran kick_rise max shift_rise from=$&before_rise to=$&after_rise
  meas tran kick_fall max shift_fall from=$&before_fall to=$&after_fall
  let vref_kick_mv = max(kick_rise, kick_fall) * 1000
  echo "vref_kick_mv = $&vref_kick_mv"
else
  echo "EN did not start low and then rise and fall"
end
.endc
.end
