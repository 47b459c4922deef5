* startup: VREF settling after VSTOR ramps from 0 in 100 us
.include ../spice/reg_core.spice

* the core with the output above its upper trip; EN drives the control logic, BIAS_OK a logic gate
xdut vstor 0 vout trim3 trim2 trim1 trim0 vref en bias_ok reg_core
xlogic vstor 0 en bias_ok 0 0 0 run mode on onbb ctrl_logic
cvref vref 0 30f
vstorsrc vstorsrc 0 pwl(0 0 100u {vdd})
rstor vstorsrc vstor 1

* mid trim code 1000, from the rail as it comes up
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

vhold vout 0 1.60

.save v(vref) v(bias_ok) v(run)
.tran 1u 5m 0 5u uic

.control
run
meas tran vref_final avg v(vref) from=4.8m to=5m
meas tran vref_before avg v(vref) from=4.3m to=4.5m
meas tran vref_peak max v(vref) from=0 to=5m
meas tran run_max max v(run) from=0 to=5m
let final = vref_final
let outside = abs(v(vref) - final) gt 0.01 * final
let index = vector(length(time))
let last = vecmax(outside * index)

* VREF must have reached its final value, and stayed, well before the run ends
if final gt 1.1 & final lt 1.3 & abs(vref_final - vref_before) lt 0.3m & last lt length(time) - 2
  let vref_settle_ms = time[last + 1] * 1e3
  let vref_overshoot_mv = (vref_peak - final) * 1e3
  let run_max_v = run_max
  print vref_settle_ms
  print vref_overshoot_mv
  print run_max_v
else
  echo "startup: VREF did not settle"
end
.endc
.end
