# osc: on-time and VREFB spread under mismatch

## What failed

Six mismatch samples of `osc_block_timing` at tt gave on-times from 0.608 us to 0.685 us (sigma 31 ns, 4.8 %) and VREFB errors from -28 mV to +1.7 mV (sigma 11.7 mV). The corner window for the on-time leaves about 3 % at each end, and one sample already misses the 2 % (24 mV) VREFB bound.

## Cause

The kit's 5 V PMOS threshold mismatch is 12 mV um. The ramp copy MPR is a single 1/2 unit against the four units of MP0, so its current alone spreads by several percent, and the comparator pairs (2/1) add about 2 % of the 0.6 V threshold. The VREFB error comes from the 2/1 NMOS input pair and the 2/2 load mirror. The input pair is small on purpose, because its gate charge sets the VREF kick (0.22 mV against 0.5 mV).

## Next step

Not fixed in this cut. The ramp mirror needs larger units at a higher overdrive (longer L), the comparator pairs more area, and the load mirror more area at the same gate charge on VREF. All of these add gate capacitance to G and X, so the start-up precharge must be balanced again afterwards. A trial with a 2/8 load mirror alone made the VREFB error at 100 ns 44 mV at tt and was dropped.
