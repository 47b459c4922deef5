* switch_block_well: buck PMOS n-well against VINP and LX1 over five pulses at 0.5, 0.6, 1.2 and 2.5 V in

.include ../spice/external_parts.spice

vstor vstor 0 {vdd}

* ON and ONBB as the control logic gives them, through 10 kohm with 5 ns edges: five 0.8 us
* on-times in 2.4 us cycles (the longest of the three corners), buck-boost below 2.2 V in and buck above
von onsrc 0 pulse(0 {vdd} 1u 5n 5n 0.795u 2.4u)
ron onsrc on 10k
rbuck onbbbuck 0 10k

* 0.5 V in, buck-boost
xdrv05 vstor 0 on on gtn05 gtp05 gb05 gtw05 drivers
xsw05 vinp05 lx105 lx205 0 gtn05 gtp05 gb05 sn05 sp05 gtw05 vstor power_switches
cgtn05 gtn05 0 500f
cgtp05 gtp05 0 500f
cgb05 gb05 0 500f
cgtw05 gtw05 0 200f
rsn05 sn05 0 1meg
rsp05 sp05 0 1meg
vin05 vinsrc05 0 0.5
xsrc05 vinsrc05 vinp05 ext_source
vsense05 lx105 lxs05 0
xl05 lxs05 lx205 ext_inductor
xd105 0 lx105 ext_schottky
xd205 lx205 vout05 ext_schottky
xc05 vout05 0 ext_cout
iload05 vout05 0 1m

* 0.6 V in, buck-boost
xdrv06 vstor 0 on on gtn06 gtp06 gb06 gtw06 drivers
xsw06 vinp06 lx106 lx206 0 gtn06 gtp06 gb06 sn06 sp06 gtw06 vstor power_switches
cgtn06 gtn06 0 500f
cgtp06 gtp06 0 500f
cgb06 gb06 0 500f
cgtw06 gtw06 0 200f
rsn06 sn06 0 1meg
rsp06 sp06 0 1meg
vin06 vinsrc06 0 0.6
xsrc06 vinsrc06 vinp06 ext_source
vsense06 lx106 lxs06 0
xl06 lxs06 lx206 ext_inductor
xd106 0 lx106 ext_schottky
xd206 lx206 vout06 ext_schottky
xc06 vout06 0 ext_cout
iload06 vout06 0 1m

* 1.2 V in, buck-boost
xdrv12 vstor 0 on on gtn12 gtp12 gb12 gtw12 drivers
xsw12 vinp12 lx112 lx212 0 gtn12 gtp12 gb12 sn12 sp12 gtw12 vstor power_switches
cgtn12 gtn12 0 500f
cgtp12 gtp12 0 500f
cgb12 gb12 0 500f
cgtw12 gtw12 0 200f
rsn12 sn12 0 1meg
rsp12 sp12 0 1meg
vin12 vinsrc12 0 1.2
xsrc12 vinsrc12 vinp12 ext_source
vsense12 lx112 lxs12 0
xl12 lxs12 lx212 ext_inductor
xd112 0 lx112 ext_schottky
xd212 lx212 vout12 ext_schottky
xc12 vout12 0 ext_cout
iload12 vout12 0 1m

* 2.5 V in, buck
xdrv25 vstor 0 on onbbbuck gtn25 gtp25 gb25 gtw25 drivers
xsw25 vinp25 lx125 lx225 0 gtn25 gtp25 gb25 sn25 sp25 gtw25 vstor power_switches
cgtn25 gtn25 0 500f
cgtp25 gtp25 0 500f
cgb25 gb25 0 500f
cgtw25 gtw25 0 200f
rsn25 sn25 0 1meg
rsp25 sp25 0 1meg
vin25 vinsrc25 0 2.5
xsrc25 vinsrc25 vinp25 ext_source
vsense25 lx125 lxs25 0
xl25 lxs25 lx225 ext_inductor
xd125 0 lx125 ext_schottky
xd225 lx225 vout25 ext_schottky
xc25 vout25 0 ext_cout
iload25 vout25 0 1m

* output charged to 1.5 V through a relay that opens before the first pulse; ngspice's operating
* point fails with .ic on a loaded output
vpre presrc 0 1.5
vrelay relay 0 pwl(0 1 0.5u 1 0.6u 0)
.model precharge_relay sw(vt=0.5 vh=0.1 ron=1m roff=1e15)
spre05 presrc vout05 relay 0 precharge_relay
spre06 presrc vout06 relay 0 precharge_relay
spre12 presrc vout12 relay 0 precharge_relay
spre25 presrc vout25 relay 0 precharge_relay

* the switches move all the time, so the step is held at 2 ns throughout
.tran 1n 13u 0 2n
.save v(vinp05) v(lx105) v(xsw05.nw) v(gtp05) i(vsense05) v(vinp06) v(lx106) v(xsw06.nw) v(gtp06) i(vsense06) v(vinp12) v(lx112) v(xsw12.nw) v(gtp12) i(vsense12) v(vinp25) v(lx125) v(xsw25.nw) v(gtp25) i(vsense25) v(on) v(vstor)

.control
set num_threads=1
run
let rail = v(vstor)[0]
let worst = 0
let missing = 0
let high05 = (v(vinp05) + v(lx105) + abs(v(vinp05) - v(lx105))) / 2
let drop05 = high05 - v(xsw05.nw)
meas tran dropmax05 max drop05 from=0.9u to=13u
meas tran peak05 max i(vsense05) from=0.9u to=13u
meas tran gate05 min v(gtp05) from=0.9u to=13u
if peak05 > 10m and gate05 < 0.1 * rail
  echo "well_drop_05_v = $&dropmax05"
  if dropmax05 > worst
    let worst = dropmax05
  end
else
  echo "the 0.5 V copy did not switch"
  let missing = missing + 1
end
let high06 = (v(vinp06) + v(lx106) + abs(v(vinp06) - v(lx106))) / 2
let drop06 = high06 - v(xsw06.nw)
meas tran dropmax06 max drop06 from=0.9u to=13u
meas tran peak06 max i(vsense06) from=0.9u to=13u
meas tran gate06 min v(gtp06) from=0.9u to=13u
if peak06 > 10m and gate06 < 0.1 * rail
  echo "well_drop_06_v = $&dropmax06"
  if dropmax06 > worst
    let worst = dropmax06
  end
else
  echo "the 0.6 V copy did not switch"
  let missing = missing + 1
end
let high12 = (v(vinp12) + v(lx112) + abs(v(vinp12) - v(lx112))) / 2
let drop12 = high12 - v(xsw12.nw)
meas tran dropmax12 max drop12 from=0.9u to=13u
meas tran peak12 max i(vsense12) from=0.9u to=13u
meas tran gate12 min v(gtp12) from=0.9u to=13u
if peak12 > 10m and gate12 < 0.1 * rail
  echo "well_drop_12_v = $&dropmax12"
  if dropmax12 > worst
    let worst = dropmax12
  end
else
  echo "the 1.2 V copy did not switch"
  let missing = missing + 1
end
let high25 = (v(vinp25) + v(lx125) + abs(v(vinp25) - v(lx125))) / 2
let drop25 = high25 - v(xsw25.nw)
meas tran dropmax25 max drop25 from=0.9u to=13u
meas tran peak25 max i(vsense25) from=0.9u to=13u
meas tran gate25 min v(gtp25) from=0.9u to=13u
if peak25 > 10m and gate25 < 0.1 * rail
  echo "well_drop_25_v = $&dropmax25"
  if dropmax25 > worst
    let worst = dropmax25
  end
else
  echo "the 2.5 V copy did not switch"
  let missing = missing + 1
end
if missing = 0
  echo "well_drop_v = $&worst"
end
.endc
.end
