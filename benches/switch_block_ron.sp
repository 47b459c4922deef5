* switch_block_ron: on-resistance of the buck transmission gate and the boost switch, gates at VSTOR levels
.param current=10m

* buck-boost drive (both TG halves) at 0.6 V and 1.2 V in; buck drive (PMOS half only) at 2.5 V in.
* The well tie is on in every copy, as in an on-time.
xsw06 vinp06 lx106 lxb06 0 vstor 0 vstor sn06 sp06 vstor vstor power_switches
xsw12 vinp12 lx112 lxb12 0 vstor 0 vstor sn12 sp12 vstor vstor power_switches
xsw25 vinp25 lx125 lxb25 0 0 0 0 sn25 sp25 vstor vstor power_switches
vstor vstor 0 {vdd}

vin06 vinp06 0 0.6
iout06 lx106 0 {current}
vin12 vinp12 0 1.2
iout12 lx112 0 {current}
vin25 vinp25 0 2.5
iout25 lx125 0 {current}

* idle nodes of the three copies
rlx06 lxb06 0 1meg
rlx12 lxb12 0 1meg
rlx25 lxb25 0 1meg
rsn06 sn06 0 1meg
rsn12 sn12 0 1meg
rsn25 sn25 0 1meg
rsp06 sp06 0 1meg
rsp12 sp12 0 1meg
rsp25 sp25 0 1meg
* boost switch of the first copy, gate at VSTOR, 10 mA into its drain
iboost vstor lxb06 {current}

.control
op
let r_tg_0p6_ohm = (v(vinp06) - v(lx106)) / 10m
let r_tg_1p2_ohm = (v(vinp12) - v(lx112)) / 10m
let r_tg_2p5_ohm = (v(vinp25) - v(lx125)) / 10m
let r_boost_ohm = v(lxb06) / (10m - v(lxb06) / 1meg)
print r_tg_0p6_ohm r_tg_1p2_ohm r_tg_2p5_ohm r_boost_ohm
.endc
.end
