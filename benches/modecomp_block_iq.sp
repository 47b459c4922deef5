mode_comp supply current while RUN and while idle

Vstor vstor 0 {vdd}
.param vin_high = {min(3.0, vdd)}

* RUN high from 20 us to 50 us
Vrun runsrc 0 pwl(0 0 20u 0 20.01u {vdd} 50u {vdd} 50.01u 0)
Rrun runsrc run 10k

* oscillator stand-ins, as in the trips bench
Rctl run runctl 20k
Cctl runctl 0 1p
Brefb refbsrc 0 v = 1.2 * v(runctl) / {vdd}
Rrefb refbsrc vrefb 20k
Bibm vstor ibm i = 1u * v(runctl) / {vdd}

* VIN at its highest, then 2.1 V (buck-boost) from 36 us
Vin vinsrc 0 pwl(0 {vin_high} 35u {vin_high} 36u 2.1)
Rsrc vinsrc vin 1

xmode vstor 0 run vin vrefb ibm buck mode_comp
xloadn buckload buck 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xloadp buckload buck vstor vstor sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

.tran 10n 80u 0 100n
.save v(buck) v(vstor) i(Vstor) i(Vin)

.control
set num_threads=1
run
meas tran supply find v(vstor) at=1u
let half = supply / 2
meas tran buck_idle max v(buck) from=5u to=20u
meas tran buck_idle_after max v(buck) from=55u to=80u
meas tran buck_high find v(buck) at=34u
meas tran buck_low find v(buck) at=49u
if buck_idle < 0.1 * supply and buck_idle_after < 0.1 * supply and buck_high > half and buck_low < half
  meas tran istor_idle avg i(Vstor) from=10u to=20u
  meas tran ivin_idle avg i(Vin) from=10u to=20u
  meas tran istor_idle_after avg i(Vstor) from=70u to=80u
  meas tran ivin_idle_after avg i(Vin) from=70u to=80u
  meas tran istor_buck avg i(Vstor) from=25u to=35u
  meas tran ivin_buck avg i(Vin) from=25u to=35u
  meas tran istor_bb avg i(Vstor) from=40u to=50u
  meas tran ivin_bb avg i(Vin) from=40u to=50u
  let idle_vstor_na = -istor_idle * 1e9
  let idle_vin_na = -ivin_idle * 1e9
  let idle_after_vstor_na = -istor_idle_after * 1e9
  let idle_after_vin_na = -ivin_idle_after * 1e9
  let run_buck_ua = -(istor_buck + ivin_buck) * 1e6
  let run_bb_ua = -(istor_bb + ivin_bb) * 1e6
  echo "idle_vstor_na = $&idle_vstor_na"
  echo "idle_vin_na = $&idle_vin_na"
  echo "idle_after_vstor_na = $&idle_after_vstor_na"
  echo "idle_after_vin_na = $&idle_after_vin_na"
  echo "run_buck_ua = $&run_buck_ua"
  echo "run_bb_ua = $&run_bb_ua"
else
  echo "BUCK was not low when idle, high at the highest VIN and low at 2.1 V"
end
.endc
.end
