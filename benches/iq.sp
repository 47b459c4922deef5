* iq: controller current from VSTOR while the regulator rests, output above the upper trip
.include ../spice/external_parts.spice
.include ../spice/falbuck.spice

xdut vin lx1 lx2 vout vstor 0 trim3 trim2 trim1 trim0 falbuck
vstor vstor 0 {vdd}

* mid trim code 1000
vtrim3 trimsrc3 0 {vdd}
rtrim3 trimsrc3 trim3 10k
vtrim2 trimsrc2 0 0
rtrim2 trimsrc2 trim2 10k
vtrim1 trimsrc1 0 0
rtrim1 trimsrc1 trim1 10k
vtrim0 trimsrc0 0 0
rtrim0 trimsrc0 trim0 10k

* power stage, output held at 1.60 V
vinsrc vinsrc 0 0.6
xsrc vinsrc vin ext_source
xl lx1 lx2 ext_inductor
xd1 0 lx1 ext_schottky
xd2 lx2 vout ext_schottky
vhold vout 0 1.60

.save i(vstor) v(xdut.phi) v(xdut.bias_ok) v(xdut.vref)
.tran 1u 2m 0 10u

.control
run
meas tran istor avg i(vstor) from=1m to=2m
meas tran phi_max max v(xdut.phi) from=0 to=2m
meas tran bias_ok_min min v(xdut.bias_ok) from=1m to=2m
meas tran vref_v avg v(xdut.vref) from=1m to=2m
* the figure stands only for a resting, biased regulator
if phi_max lt 0.5 & bias_ok_min gt 1.2
  let vstor_na = -istor * 1e9
  print vstor_na
else
  echo "iq: the regulator switched or its bias was not up, so no idle current is given"
end
.endc
.end
