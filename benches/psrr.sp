* psrr: VREF under a 200 mV, 1 MHz square on VSTOR, against its quiet value
.include ../spice/reg_core.spice

* the core rests with the output above the upper trip; EN drives the control logic, held idle
xdut vstor 0 vout trim3 trim2 trim1 trim0 vref en bias_ok reg_core
xlogic vstor 0 en 0 0 0 0 run mode on onbb ctrl_logic

* VREF also reaches the oscillator's buffer input, about 30 fF of wire and gate
cvref vref 0 30f

* The square starts from its mean, so the operating point is the quiet run at {vdd}
* and the rippled run sees no supply step at t = 0.
vripple ripsrc 0 pwl(0 {vdd} 5n {vdd + 0.1} 495n {vdd + 0.1} 505n {vdd - 0.1} 995n {vdd - 0.1} 1005n {vdd + 0.1}) r=5n
rripple ripsrc vstor 1
vhold vout 0 1.60

* mid trim code 1000
vtrim3 trimsrc3 0 {vdd}
rtrim3 trimsrc3 trim3 10k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 10k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 10k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 10k

* five time constants of the slowest filter
.save v(vref) v(en)
.tran 10n 1.6m 0 50n

.control
run
let quiet = v(vref)[0]
meas tran en_max max v(en) from=0 to=1.6m
let vref_disturbance_mv = vecmax(abs(v(vref) - quiet)) * 1e3
* a comparator that tripped voids the comparison
if en_max lt 0.5 & quiet gt 1.1 & quiet lt 1.3
  print vref_disturbance_mv
else
  echo "psrr: EN rose, or VREF was not at its operating point"
end
.endc
.end
