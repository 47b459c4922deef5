vref block: output filter time constant from a small step of IPTAT

* vref alone, fed by a bench current that steps by 1 % at 50 us
vsupply supply 0 {vdd}
rsupply supply vstor 1
iptat_src 0 iptat pwl(0 20n 50u 20n 50.01u 20.2n)
xref vstor 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p
rtrim3 vstor trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xcomp_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xbuf_in 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vref
tran 1u 3m
meas tran v_before find v(vref) at=50u
meas tran v_after avg v(vref) from=2.8m to=3m
let step = v_after - v_before
let level = v_before + 0.632*step
if step > 0.001
  meas tran t63 when v(vref)=level rise=1
  let tau_us = 1e6*(t63 - 50e-6)
  let pole_hz = 1/(2*pi*tau_us*1e-6)
  echo "filter_tau_us = $&tau_us"
  echo "filter_pole_hz = $&pole_hz"
else
  echo "no step seen at VREF"
end
.endc
.end
