* logic_block_sequence: the control logic through power-up, bursts, a mode change and a limit
vstor vstor 0 {vdd}
xdut vstor 0 en bias_ok phi buck ilim run mode on onbb ctrl_logic

* outputs loaded as in the macro: oscillator, mode comparator, limit and drivers, about 30 fF each
crun run 0 30f
cmode mode 0 20f
con on 0 30f
conbb onbb 0 40f

* inputs through 10 kohm with 5 ns edges (times in us)
ven ensrc 0 pwl(0 {vdd} 6.3u {vdd} 6.305u 0 8u 0 8.005u {vdd})
ren ensrc en 10k
vbias biassrc 0 pwl(0 0 2u 0 2.005u {vdd} 9.5u {vdd} 9.505u 0)
rbias biassrc bias_ok 10k
vphi phisrc 0 pwl(0 0 4u 0 4.005u {vdd} 5u {vdd} 5.005u 0 6u 0 6.005u {vdd} 6.5u {vdd} 6.505u 0
+ 8.2u 0 8.205u {vdd} 8.6u {vdd} 8.605u 0 9u 0 9.005u {vdd} 10u {vdd})
rphi phisrc phi 10k
vbuck bucksrc 0 pwl(0 0 4.7u 0 4.705u {vdd} 7u {vdd} 7.005u 0)
rbuck bucksrc buck 10k
vilim ilimsrc 0 pwl(0 0 8.4u 0 8.405u {vdd} 8.45u {vdd} 8.455u 0)
rilim ilimsrc ilim 10k

.tran 1n 10u
* expected: RUN MODE ON ONBB

.control
run
meas tran run_a find v(run) at=1.5u
meas tran on_a find v(on) at=1.5u
meas tran run_b find v(run) at=3u
meas tran on_b find v(on) at=3u
meas tran on_c find v(on) at=4.5u
meas tran onbb_c find v(onbb) at=4.5u
meas tran mode_d find v(mode) at=5.5u
meas tran run_d find v(run) at=5.5u
meas tran on_e find v(on) at=6.2u
meas tran onbb_e find v(onbb) at=6.2u
meas tran run_f find v(run) at=6.45u
meas tran run_g find v(run) at=6.8u
meas tran mode_h find v(mode) at=7.5u
meas tran run_i find v(run) at=8.1u
meas tran on_j find v(on) at=8.3u
meas tran onbb_j find v(onbb) at=8.3u
meas tran on_k find v(on) at=8.55u
meas tran mode_l find v(mode) at=8.8u
meas tran on_m find v(on) at=9.2u
meas tran onbb_m find v(onbb) at=9.2u
meas tran run_n find v(run) at=9.8u
meas tran mode_n find v(mode) at=9.8u
meas tran on_n find v(on) at=9.8u
* each entry is a measured level against the level it must have (1 high, 0 low)
let levels = vector(23)
let wanted = vector(23)
let levels[0] = run_a
let wanted[0] = 0
let levels[1] = on_a
let wanted[1] = 0
let levels[2] = run_b
let wanted[2] = 1
let levels[3] = on_b
let wanted[3] = 0
let levels[4] = on_c
let wanted[4] = 1
let levels[5] = onbb_c
let wanted[5] = 1
let levels[6] = mode_d
let wanted[6] = 1
let levels[7] = run_d
let wanted[7] = 1
let levels[8] = on_e
let wanted[8] = 1
let levels[9] = onbb_e
let wanted[9] = 0
let levels[10] = run_f
let wanted[10] = 1
let levels[11] = run_g
let wanted[11] = 0
let levels[12] = mode_h
let wanted[12] = 1
let levels[13] = run_i
let wanted[13] = 1
let levels[14] = on_j
let wanted[14] = 1
let levels[15] = onbb_j
let wanted[15] = 0
let levels[16] = on_k
let wanted[16] = 0
let levels[17] = mode_l
let wanted[17] = 0
let levels[18] = on_m
let wanted[18] = 1
let levels[19] = onbb_m
let wanted[19] = 1
let levels[20] = run_n
let wanted[20] = 0
let levels[21] = mode_n
let wanted[21] = 0
let levels[22] = on_n
let wanted[22] = 0
let rail = v(vstor)[0]
let high = levels gt 0.9 * rail
let low = levels lt 0.1 * rail
let right = wanted * high + (1 - wanted) * low
let sequence_errors = length(right) * (1 - mean(right))
print sequence_errors
.endc
.end
