fb_comp supply current with EN low and with EN high

Vstor vstor 0 {vdd}

* ICOMP stand-in, 10 nA from VSTOR
.param icomp = 10n
Rcomp vstor icomp {({vdd} - 0.75) / icomp}

Vref vrefsrc 0 1.2
Rref vrefsrc vref 10meg
Cref vref 0 10p

* FB 40 mV over VREF, then 40 mV under it
Vout vsrc 0 pwl(0 1.55 200u 1.55 220u 1.45)
Rsrc vsrc vout 1
xdiv vout fb 0 fb_divider
xcomp vstor 0 icomp fb vref en fb_comp

xloadn enload en 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadp enload en vstor vstor sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.nodeset v(en)=0
.tran 0.5u 400u 0 2u
.save v(en) v(vstor) i(Vstor)

.control
set num_threads=1
run
meas tran supply find v(vstor) at=1u
meas tran en_low find v(en) at=200u
meas tran en_high find v(en) at=400u
let half = supply / 2
if en_low < half and en_high > half
  meas tran i_low avg i(Vstor) from=100u to=200u
  meas tran i_high avg i(Vstor) from=300u to=400u
  let iq_en_low_na = -i_low * 1e9
  let iq_en_high_na = -i_high * 1e9
  echo "iq_en_low_na = $&iq_en_low_na"
  echo "iq_en_high_na = $&iq_en_high_na"
else
  echo "EN did not sit low and then high"
end
.endc
.end
