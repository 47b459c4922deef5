vref block: VREF disturbance under a 200 mV, 1 MHz square on VSTOR

.param ripple=0

* 2.9 V plus a 200 mV peak-to-peak square, 1 MHz with 10 ns edges, through the source resistance.
* It starts at the mean level so that the operating point is the quiet one.
vsupply supply 0 pwl(0 {vdd} 0.5u {vdd} 0.51u {vdd+ripple} 1u {vdd+ripple} 1.01u {vdd-ripple} 1.5u {vdd-ripple} 1.51u {vdd+ripple} r=0.51u)
rsupply supply vstor 1

xbias vstor 0 iptat icomp bias_ok bias_gen
xref vstor 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p

* Trim code 1000 at VSTOR level through 10 kohm
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* Next stages: comparator bias diode, a logic gate on BIAS_OK, two gates on VREF
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate 0 bias_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcomp_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vref bias_ok vstor

* Quiet run: the operating point must be the running one and stay put
tran 1u 0.1m
meas tran quiet_mean avg v(vref) from=0 to=0.1m
meas tran quiet_min min v(vref)
meas tran quiet_max max v(vref)
meas tran quiet_bias_ok min v(bias_ok)
let quiet_drift = 1000*(quiet_max - quiet_min)
set quiet = "$&quiet_mean"
set quiet_drift = "$&quiet_drift"
set quiet_ok = "$&quiet_bias_ok"

* Rippled run of the same sample from its settled operating point. The filter time
* constant is at most 0.16 ms (vref_block_filter), so 0.8 ms covers five of them.
alterparam ripple = 0.1
reset
tran 1u 0.8m
meas tran ripple_start find v(vref) at=0
let delta = abs(v(vref) - $quiet)
let peak = 1000*vecmax(delta)
meas tran ripple_tail avg v(vref) from=0.7m to=0.8m
let shift = 1000*(ripple_tail - $quiet)
let start_error = abs(ripple_start - $quiet)

if $quiet > 1.1 and $quiet_drift < 0.05 and $quiet_ok > 2 and start_error < 0.001
  echo "vref_disturbance_mv = $&peak"
  echo "vref_shift_mv = $&shift"
  echo "quiet_drift_mv = $quiet_drift"
else
  echo "quiet reference not valid: mean $quiet drift $quiet_drift bias_ok $quiet_ok start $&ripple_start"
end
.endc
.end
