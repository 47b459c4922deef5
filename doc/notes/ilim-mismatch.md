# ilim: limit spread under mismatch

## What failed

Six mismatch samples of `ilim_block_trip` at tt gave buck-boost trips from 99.8 mA to 157.8 mA (sigma 20 mA) and buck trips from 123.7 mA to 167.3 mA (sigma 16.7 mA). One sample lies under the 112.5 mA bound, and one blanking window reached 109 ns.

## Cause

The kit's 5 V threshold mismatch (12 mV um for PMOS, 8.2 mV um for NMOS) is large against the 47 mV finger drop at the limit. The buck-boost pair (8/1) and its 1/1 NMOS mirror load give several millivolts of offset, and the single 1/1 PMOS diode on PB sets all 28 reference copies.

## Runs with 20 samples at each corner

The current-limit rows now take 20 mismatch samples at each corner on the short deck `ilim_block_limit`. Buck-boost trips spread from 67.6 to 242.6 mA at tt (sigma 47 mA) and 76.0 to 254.3 mA at fast_hot, and buck trips from 108.3 to 187.3 mA at tt (sigma 22 mA) and 122.3 to 201.3 mA at fast_hot. Two slow_cold samples did not trip inside the 3.6 us on-time at all. Both rows fail at every corner.

## Next step

Not fixed in this cut. A trial with a 16/2 pair (body on VSTOR) and 2/8 loads slowed the comparator so much that the trip rose to between 165 mA and 223 mA, so the second stage has to be sized with it. The PB diode needs more area, which costs either start-up time on PB or bias current that the 5 uA budget does not have at fast_hot. A sense finger of twice the length (MSN W=1, L=2) would halve the reference current and free about 1.5 uA of average budget for this.
