* psrr: VREF under a 200 mV, 1 MHz square on VSTOR, against a quiet macro
.include ../spice/external_parts.spice
.include ../spice/falbuck.spice

* quiet and rippled macros, both idle with the output above the upper trip
xquiet vinq lx1q lx2q vout vstorq 0 trim3 trim2 trim1 trim0 falbuck
xrippled vinr lx1r lx2r vout vstorr 0 trim3 trim2 trim1 trim0 falbuck

vstorq vstorq 0 {vdd}
vripple ripsrc 0 pulse({vdd - 0.1} {vdd + 0.1} 0 10n 10n 490n 1u)
rripple ripsrc vstorr 1

* mid trim code 1000
vtrim3 trimsrc3 0 {vdd}
rtrim3 trimsrc3 trim3 10k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 10k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 10k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 10k

vinsrc vinsrc 0 0.6
xsrcq vinsrc vinq ext_source
xlq lx1q lx2q ext_inductor
xd1q 0 lx1q ext_schottky
xd2q lx2q vout ext_schottky
xsrcr vinsrc vinr ext_source
xlr lx1r lx2r ext_inductor
xd1r 0 lx1r ext_schottky
xd2r lx2r vout ext_schottky
vhold vout 0 1.60

* five time constants of the slowest filter, from a settled start
.save v(xquiet.vref) v(xrippled.vref) v(xrippled.phi) v(xquiet.phi)
.tran 10n 1.6m 0 50n

.control
run
meas tran vref_quiet avg v(xquiet.vref) from=0 to=10u
meas tran vref_end avg v(xquiet.vref) from=1.5m to=1.6m
meas tran phi_max max v(xrippled.phi) from=0 to=1.6m
let difference = abs(v(xrippled.vref) - v(xquiet.vref))
let peak_mv = vecmax(difference) * 1e3
* a macro that switched, or a quiet VREF that moved, makes the comparison void
if phi_max lt 0.5 & abs(vref_end - vref_quiet) lt 0.5m
  let vref_disturbance_mv = peak_mv
  print vref_disturbance_mv
else
  echo "psrr: the macro switched or the quiet VREF was not settled"
end
.endc
.end
