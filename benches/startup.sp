* startup: VREF settling after VSTOR ramps from 0 in 100 us
.include ../spice/external_parts.spice
.include ../spice/falbuck.spice

xdut vin lx1 lx2 vout vstor 0 trim3 trim2 trim1 trim0 falbuck
vstorsrc vstorsrc 0 pwl(0 0 100u {vdd})
rstor vstorsrc vstor 1

* mid trim code 1000, from the rail as it comes up
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

vinsrc vinsrc 0 0.6
xsrc vinsrc vin ext_source
xl lx1 lx2 ext_inductor
xd1 0 lx1 ext_schottky
xd2 lx2 vout ext_schottky
vhold vout 0 1.60

.save v(xdut.vref) v(xdut.bias_ok) v(xdut.phi)
.tran 1u 5m 0 5u uic

.control
run
meas tran vref_final avg v(xdut.vref) from=4.8m to=5m
meas tran vref_before avg v(xdut.vref) from=4.3m to=4.5m
meas tran phi_max max v(xdut.phi) from=0 to=5m
let final = vref_final
let outside = abs(v(xdut.vref) - final) gt 0.01 * final
let index = vector(length(time))
let last = vecmax(outside * index)
* VREF must have reached its final value, and stayed, well before the run ends
if final gt 1.1 & final lt 1.3 & abs(vref_final - vref_before) lt 0.3m & last lt length(time) - 2 & phi_max lt 0.5
  let vref_settle_ms = time[last + 1] * 1e3 - 0
  print vref_settle_ms
else
  echo "startup: VREF did not settle, or the macro switched"
end
.endc
.end
