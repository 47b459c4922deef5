fb_comp EN edges, aborted edges, delay and offset, with the control logic as EN's load

Vstor vstor 0 {vdd}

* ICOMP stand-in, 10 nA from VSTOR
.param icomp = 10n
Rcomp vstor icomp {({vdd} - 0.75) / icomp}

* VREF behind the reference's own 10 Mohm, 10 pF filter
Vref vrefsrc 0 1.2
Rref vrefsrc vref 10meg
Cref vref 0 10p

* FB against VREF, through the divider (VOUT = 1.5 V + 1.25 x for FB = VREF + x):
* +50 mV, a 0.01 mV/us fall from +12 mV to -8 mV for the lower trip, a 0.02 mV/us rise
* from +12 mV to +50 mV for the upper trip, the 0.08 mV/us fall from +50 mV to -10 mV
* for the delay, and a 0.08 mV/us rise back to +50 mV
Vout vsrc 0 pwl(0 1.5625 50u 1.5625 88u 1.515 2088u 1.49 2108u 1.515 4008u 1.5625
+ 4758u 1.4875 5508u 1.5625 5600u 1.5625)
Rsrc vsrc vout 1
xdiv vout fb 0 fb_divider
Cfb fb 0 15f
xcomp vstor 0 icomp fb vref en fb_comp

* EN drives the control logic, held out of reset with its other inputs low
xlogic vstor 0 en vstor 0 0 0 run mode on onbb ctrl_logic

* Bench clock: a time point every 2 ns or less while OUT2 or EN is away from both rails,
* because a step of microseconds jumps over the regenerative edge and hides an aborted one.
* The clock idles at 100 kHz: idling at 1 kHz, d_osc ignored the window in some runs.
bwindow window 0 v = ((v(xcomp.out2) > 0.05 && v(xcomp.out2) < {vdd} - 0.05) || (v(en) > 0.05 && v(en) < {vdd} - 0.05)) ? 1 : 0
.model step_clock d_osc(cntl_array=[0 0.2 0.3 10] freq_array=[1e5 1e5 125e6 125e6] duty_cycle=0.5 init_phase=0)
.model step_dac dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
astepclk window stepclk step_clock
astepdac [stepclk] [stepnode] step_dac
rstep stepnode 0 1meg

.nodeset v(en)=0
.tran 1u 5600u 0 1u
.save v(fb) v(vref) v(en) v(vstor) v(xcomp.out1) v(xcomp.out2)

.control
set num_threads=1
run
meas tran supply find v(vstor) at=1u
let low = 0.1 * supply
let mid = 0.5 * supply
let high = 0.9 * supply

* Edges: EN starts an edge when it leaves the outer 10 % of the rail it rests at, and
* completes it on reaching the outer 10 % of the other. An edge started and not completed
* is aborted. The same pass counts steps longer than 2.5 ns in which EN moved by more than
* 5 % of VSTOR, or which began or ended with OUT2 in the middle half of the rail.
let en = v(en)
let out2 = v(xcomp.out2)
let moment = time
let points = length(en)
let side = 0
if en[0] > mid
  let side = 1
end
let starts = 0
let rises = 0
let falls = 0
let coarse = 0
let previous = en[0]
let index = 1
while index < points
  let value = en[index]
  if moment[index] - moment[index - 1] > 2.5n
    if abs(value - previous) > 0.05 * supply
      let coarse = coarse + 1
    else
      if (out2[index] > 0.25 * supply and out2[index] < 0.75 * supply) or (out2[index - 1] > 0.25 * supply and out2[index - 1] < 0.75 * supply)
        let coarse = coarse + 1
      end
    end
  end
  if side = 0
    if previous < low and value >= low
      let starts = starts + 1
    end
    if value > high
      let side = 1
      let rises = rises + 1
    end
  else
    if previous > high and value <= high
      let starts = starts + 1
    end
    if value < low
      let side = 0
      let falls = falls + 1
    end
  end
  let previous = value
  let index = index + 1
end
let aborted = starts - rises - falls
echo "* EN: $&starts edges started, $&rises rises and $&falls falls completed, $&coarse coarse steps"

* the run must start low, then rise, fall, rise and fall once in each phase
meas tran en_start find v(en) at=40u
meas tran en_lower find v(en) at=2088u
meas tran en_upper find v(en) at=4008u
meas tran en_ramp find v(en) at=4758u
meas tran en_end find v(en) at=5590u
if en_start < low and en_lower > high and en_upper < low and en_ramp > high and en_end < low and rises = 2 and falls = 2 and coarse = 0
  echo "aborted_edges = $&aborted"
end

* the other figures only from a run with four clean edges
if en_start < low and en_lower > high and en_upper < low and en_ramp > high and en_end < low and rises = 2 and falls = 2 and coarse = 0 and aborted = 0
  meas tran t_lower when v(en)=$&mid rise=1
  meas tran t_upper when v(en)=$&mid fall=1
  meas tran t_ramp when v(en)=$&mid rise=2

  * edge times, 10 % to 90 % of VSTOR
  meas tran rise1 trig v(en) val=$&low rise=1 targ v(en) val=$&high rise=1
  meas tran rise2 trig v(en) val=$&low rise=2 targ v(en) val=$&high rise=2
  meas tran fall1 trig v(en) val=$&high fall=1 targ v(en) val=$&low fall=1
  meas tran fall2 trig v(en) val=$&high fall=2 targ v(en) val=$&low fall=2
  let en_rise_ns = max(rise1, rise2) * 1e9
  let en_fall_ns = max(fall1, fall2) * 1e9
  echo "en_rise_ns = $&en_rise_ns"
  echo "en_fall_ns = $&en_fall_ns"

  * trips: FB against VREF 1 us ahead of the EN edge, before the edge's kick reaches FB
  let before_lower = t_lower - 1u
  let before_upper = t_upper - 1u
  meas tran fb_lower find v(fb) at=$&before_lower
  meas tran ref_lower find v(vref) at=$&before_lower
  meas tran fb_upper find v(fb) at=$&before_upper
  meas tran ref_upper find v(vref) at=$&before_upper
  let offset_mv = (fb_lower - ref_lower) * 1000
  let upper_mv = (fb_upper - ref_upper) * 1000
  echo "offset_mv = $&offset_mv"
  echo "* upper trip $&upper_mv mV above VREF"

  * delay on the 0.08 mV/us ramp, from FB crossing VREF to EN rising
  meas tran t_cross when v(fb)=v(vref) fall=1 from=4008u
  if t_cross < t_ramp
    let delay_us = (t_ramp - t_cross) * 1e6
    echo "delay_us = $&delay_us"
  else
    echo "FB did not cross VREF before EN rose on the ramp"
  end
else
  echo "EN did not start low and then rise, fall, rise and fall cleanly once in each phase, or a step skipped part of an edge"
end
.endc
.end
