vref block: VREF at code 1000 at the corner, temperature and VSTOR of the run

* Supply through the source resistance
vsupply supply 0 {vdd}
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

* The transient confirms that the operating point is the running one
tran 2u 1m
meas tran vref_end avg v(vref) from=0.9m to=1m
meas tran vref_mid avg v(vref) from=0.7m to=0.8m
meas tran bias_ok_end find v(bias_ok) at=1m
meas tran vstor_end find v(vstor) at=1m
let drift = abs(vref_end - vref_mid)
if vref_end > 1.1 and drift < 0.0002 and bias_ok_end > 0.9*vstor_end
  echo "vref_v = $&vref_end"
else
  echo "not at the running point: vref $&vref_end drift $&drift bias_ok $&bias_ok_end"
end
.endc
.end
