vref block: quiescent current of bias_gen and vref from VSTOR

* Each block has its own supply source, so the two currents are read apart
vbias_supply bias_supply 0 {vdd}
rbias_supply bias_supply vstor_bias 1
vref_supply ref_supply 0 {vdd}
rref_supply ref_supply vstor_ref 1

* IPTAT and ICOMP pass through 0 V sources, so they can be taken out of bias_gen's current
xbias vstor_bias 0 iptat_out icomp_out bias_ok bias_gen
viptat iptat_out iptat 0
vicomp icomp_out icomp 0
xref vstor_ref 0 iptat trim3 trim2 trim1 trim0 0 vref vref_test vref
cpad vref_test 0 1p

* Trim code 1000 at VSTOR level through 10 kohm
rtrim3 vstor_ref trim3 10k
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
save vref bias_ok vbias_supply#branch vref_supply#branch viptat#branch vicomp#branch

* Mean currents from a transient over its last half, after proof that it runs
tran 2u 1m
meas tran vref_end avg v(vref) from=0.5m to=1m
meas tran bias_ok_end find v(bias_ok) at=1m
meas tran i_bias avg vbias_supply#branch from=0.5m to=1m
meas tran i_ref avg vref_supply#branch from=0.5m to=1m
meas tran i_ptat avg viptat#branch from=0.5m to=1m
meas tran i_comp avg vicomp#branch from=0.5m to=1m
if vref_end > 1.1 and bias_ok_end > 2
  let own = -1e9*i_bias - 1e9*i_ptat - 1e9*i_comp
  let vref_total = 1e9*i_ptat - 1e9*i_ref
  let ptat = 1e9*i_ptat
  let comp = 1e9*i_comp
  echo "iq_bias_gen_na = $&own"
  echo "iq_vref_na = $&vref_total"
  echo "iptat_na = $&ptat"
  echo "icomp_na = $&comp"
else
  echo "not at the running point: vref $&vref_end bias_ok $&bias_ok_end"
end
.endc
.end
