# osc: on-time and VREFB spread under mismatch

## What failed

Six mismatch samples of `osc_block_timing` at tt gave on-times from 0.608 us to 0.685 us (sigma 31 ns, 4.8 %) and VREFB errors from -28 mV to +1.7 mV (sigma 11.7 mV). The corner window for the on-time leaves about 3 % at each end, and one sample already misses the 2 % (24 mV) VREFB bound.

## Cause

The kit's 5 V PMOS threshold mismatch is 12 mV um. The ramp copy MPR is a single 1/2 unit against the four units of MP0, so its current alone spreads by several percent, and the comparator pairs (2/1) add about 2 % of the 0.6 V threshold. The VREFB error comes from the 2/1 NMOS input pair and the 2/2 load mirror. The input pair is small on purpose, because its gate charge sets the VREF kick (0.22 mV against 0.5 mV).

## Runs with 20 samples at each corner

The rows `on_time` and `first_on_time` now take 20 mismatch samples at each corner on the short deck `osc_block_ontime` (`signoff sim signoff/falbuck.toml osc_block_ontime --corner tt,slow_cold,fast_hot --samples 20`). The on-time spread is wider than the six samples showed: 0.567 to 0.765 us at tt (sigma 54 ns, 8.2 %), 0.525 to 0.694 us at fast_hot (sigma 46 ns), and one slow_cold sample whose fifth on-time did not end inside the 12 us window. Both rows fail at every corner.

A second attempt lengthened the mirror units MP0, MPR, MPM and MPI from L=2 to L=8 at the same width, which should cut the mirror's share by about four. The fourfold gate capacitance on the mirror line broke the start-up: VREFB was 0.56 V off 100 ns after RUN at tt and 0.99 V at slow_cold, and the first on-times fell to 0.644, 0.732 and 0.499 us at tt, slow_cold and fast_hot. It was not kept.

## Next step

Not fixed in this cut. The ramp mirror needs larger units at a higher overdrive (longer L), the comparator pairs more area, and the load mirror more area at the same gate charge on VREF. All of these add gate capacitance to G and X, so the start-up precharge must be balanced again afterwards. A trial with a 2/8 load mirror alone made the VREFB error at 100 ns 44 mV at tt and was dropped.
