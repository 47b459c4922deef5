* hyst: feedback comparator trips and hysteresis at its input, FB fed through the divider
.include ../spice/reg_core.spice

xdut vstor 0 vout trim3 trim2 trim1 trim0 vref en bias_ok reg_core
vstor vstor 0 {vdd}

* EN drives the control logic, held idle here
xlogic vstor 0 en 0 0 0 0 run mode on onbb ctrl_logic

* mid trim code 1000
vtrim3 trimsrc3 0 {vdd}
rtrim3 trimsrc3 trim3 10k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 10k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 10k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 10k

* output: down and up at 0.025 mV/us for the trips, then down at 0.1 mV/us (FB 0.08 mV/us) for the delay
voutsrc voutsrc 0 pwl(0 1.56 0.2m 1.56 3.4m 1.48 3.6m 1.48 6.8m 1.56 7.0m 1.56 7.8m 1.48 8.0m 1.48)
rout voutsrc vout 20m

.save v(xdut.fb) v(vref) v(en) v(vstor)
.tran 1u 8m 0 2u

.control
run
let half = v(vstor)[0] / 2
meas tran t_low_trip when v(en)=$&half rise=1
meas tran t_high_trip when v(en)=$&half fall=1
* FB is read 2 us before each EN edge, because the edge itself kicks FB through the input pair
let before_low = t_low_trip - 2u
let before_high = t_high_trip - 2u
meas tran fb_low find v(xdut.fb) at=$&before_low
meas tran fb_high find v(xdut.fb) at=$&before_high
meas tran vref_at_low find v(vref) at=$&before_low
meas tran en_start find v(en) at=0.1m
meas tran t_cross when v(xdut.fb)=v(vref) fall=1 from=7.0m
meas tran t_en_ramp when v(en)=$&half rise=2
* both trips in order, EN low at the start, and the delay ramp crossing VREF before EN answers
if en_start lt 0.5 & t_low_trip lt t_high_trip & t_high_trip lt 7m & t_en_ramp gt t_cross
  let hysteresis_mv = (fb_high - fb_low) * 1e3
  let lower_trip_offset_mv = (fb_low - vref_at_low) * 1e3
  let delay_us = (t_en_ramp - t_cross) * 1e6
  print hysteresis_mv lower_trip_offset_mv delay_us
else
  echo "hyst: EN did not trip in order on the triangle"
end
.endc
.end
