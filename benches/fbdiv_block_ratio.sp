fb_divider ratio, current and FB settling, loaded by fb_comp

Vstor vstor 0 {vdd}
Rcomp vstor icomp {({vdd} - 0.75) / 10n}
Vref vref 0 1.2

* VOUT from a low source impedance, with a 50 mV step to show the FB pole
Vout vsrc 0 pwl(0 1.5 100u 1.5 100.1u 1.55)
Rsrc vsrc vout 1
xdiv vout fb 0 fb_divider
xcomp vstor 0 icomp fb vref en fb_comp

.nodeset v(en)=0
.tran 0.1u 200u
.save v(fb) v(vout) i(Vout)

.control
set num_threads=1
run
meas tran fb_dc find v(fb) at=90u
meas tran vout_dc find v(vout) at=90u
meas tran iout_dc find i(Vout) at=90u
meas tran fb_final find v(fb) at=199u
let ratio_error_mv = (fb_dc - 0.8 * vout_dc) * 1000
let iout_na = -iout_dc * 1e9
echo "ratio_error_mv = $&ratio_error_mv"
echo "iout_na = $&iout_na"

* FB time constant from the half-way point of the step
let level = 0.5 * (fb_dc + fb_final)
meas tran fb_half when v(fb)=$&level rise=1 from=100u
if fb_final - fb_dc > 0.039
  let fb_tau_us = (fb_half - 100.1e-6) / 0.693 * 1e6
  echo "fb_tau_us = $&fb_tau_us"
end
.endc
.end
