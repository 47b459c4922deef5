* logic_block_sequence: the control logic through power-up, bursts, mode changes and a limit
vstor vstor 0 {vdd}
xdut vstor 0 en bias_ok phi buck ilim run mode on onbb ctrl_logic

* outputs loaded as in the macro: oscillator, mode comparator, limit and drivers, about 30 fF each
crun run 0 30f
cmode mode 0 20f
con on 0 30f
conbb onbb 0 40f

* inputs through 10 kohm with 5 ns edges (times in us). PHI rises 20 ns after RUN, as the
* oscillator starts at once. BUCK falls 4 ns after the last PHI of the second burst, as the mode
* comparator's output does when RUN clears, and the third burst ends in a current limit and a
* 200 ns fall of PHI.
ven ensrc 0 pwl(0 {vdd} 3.8u {vdd} 3.805u 0 5u 0 5.005u {vdd} 5.3u {vdd} 5.305u 0 7u 0 7.005u {vdd} 9u {vdd} 9.005u 0)
ren ensrc en 10k
vbias biassrc 0 pwl(0 0 2u 0 2.005u {vdd} 9.6u {vdd} 9.605u 0)
rbias biassrc bias_ok 10k
vphi phisrc 0 pwl(0 0 2.02u 0 2.025u {vdd} 2.67u {vdd} 2.675u 0 3.5u 0 3.505u {vdd} 4.15u {vdd} 4.155u 0
+ 5.02u 0 5.025u {vdd} 5.67u {vdd} 5.675u 0 7.02u 0 7.025u {vdd} 7.67u {vdd} 7.87u 0 8.5u 0 8.505u {vdd} 9.15u {vdd} 9.155u 0)
rphi phisrc phi 10k
vbuck bucksrc 0 pwl(0 0 3u 0 3.005u {vdd} 3.6u {vdd} 3.605u 0 5.15u 0 5.155u {vdd} 5.674u {vdd} 5.679u 0)
rbuck bucksrc buck 10k
vilim ilimsrc 0 pwl(0 0 7.45u 0 7.455u {vdd} 7.5u {vdd} 7.505u 0)
rilim ilimsrc ilim 10k

.tran 1n 10u

.control
run
meas tran run_a find v(run) at=1.5u
meas tran on_a find v(on) at=1.5u
meas tran mode_a find v(mode) at=1.5u
meas tran on_b find v(on) at=2.1u
meas tran onbb_b find v(onbb) at=2.1u
meas tran mode_c find v(mode) at=2.5u
meas tran onbb_c find v(onbb) at=2.5u
meas tran mode_d find v(mode) at=3.3u
meas tran on_e find v(on) at=3.9u
meas tran onbb_e find v(onbb) at=3.9u
meas tran mode_e find v(mode) at=3.9u
meas tran run_f find v(run) at=4.1u
meas tran run_g find v(run) at=4.3u
meas tran on_g find v(on) at=4.3u
meas tran mode_g find v(mode) at=4.5u
meas tran onbb_h find v(onbb) at=5.1u
meas tran mode_h find v(mode) at=5.4u
meas tran run_i find v(run) at=6.0u
meas tran mode_i find v(mode) at=6.0u
meas tran on_j find v(on) at=7.4u
meas tran onbb_j find v(onbb) at=7.4u
meas tran mode_j find v(mode) at=7.4u
meas tran on_k find v(on) at=7.55u
meas tran onbb_k find v(onbb) at=7.55u
* ON must stay low while the limited on-time ends on a slow PHI fall
meas tran on_peak max v(on) from=7.55u to=8.2u
meas tran on_l find v(on) at=8.7u
meas tran run_m find v(run) at=9.3u
meas tran on_m find v(on) at=9.3u
meas tran run_n find v(run) at=9.9u
meas tran mode_n find v(mode) at=9.9u
* each entry is a measured level against the level it must have (1 high, 0 low)
let levels = vector(30)
let wanted = vector(30)
let levels[0] = run_a
let wanted[0] = 0
let levels[1] = on_a
let wanted[1] = 0
let levels[2] = mode_a
let wanted[2] = 1
let levels[3] = on_b
let wanted[3] = 1
let levels[4] = onbb_b
let wanted[4] = 0
let levels[5] = mode_c
let wanted[5] = 0
let levels[6] = onbb_c
let wanted[6] = 1
let levels[7] = mode_d
let wanted[7] = 1
let levels[8] = on_e
let wanted[8] = 1
let levels[9] = onbb_e
let wanted[9] = 0
let levels[10] = mode_e
let wanted[10] = 1
let levels[11] = run_f
let wanted[11] = 1
let levels[12] = run_g
let wanted[12] = 0
let levels[13] = on_g
let wanted[13] = 0
let levels[14] = mode_g
let wanted[14] = 1
let levels[15] = onbb_h
let wanted[15] = 0
let levels[16] = mode_h
let wanted[16] = 1
let levels[17] = run_i
let wanted[17] = 0
let levels[18] = mode_i
let wanted[18] = 1
let levels[19] = on_j
let wanted[19] = 1
let levels[20] = onbb_j
let wanted[20] = 1
let levels[21] = mode_j
let wanted[21] = 0
let levels[22] = on_k
let wanted[22] = 0
let levels[23] = onbb_k
let wanted[23] = 0
let levels[24] = on_peak
let wanted[24] = 0
let levels[25] = on_l
let wanted[25] = 1
let levels[26] = run_m
let wanted[26] = 0
let levels[27] = on_m
let wanted[27] = 0
let levels[28] = run_n
let wanted[28] = 0
let levels[29] = mode_n
let wanted[29] = 1
let rail = v(vstor)[0]
let high = levels gt 0.9 * rail
let low = levels lt 0.1 * rail
let right = wanted * high + (1 - wanted) * low
let sequence_errors = length(right) * (1 - mean(right))
print sequence_errors
.endc
.end
