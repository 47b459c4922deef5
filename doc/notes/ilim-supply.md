# ilim: supply current over budget

## What failed

With the first working reference, `ilim_block_trip` gave 6.26 uA average in buck-boost at tt (limit 5 uA). Between on-times, with RUN high and ON low, the cell drew 1.9 uA.

## Cause

The second-stage loads were biased all the time, and while idle they fought the pull-up or pull-down that held the output in its idle state. The comparator first-stage outputs floated high, which turned the second stages on against those pull-ups. The blanking ramp copy ran into its reset switch, and the PMOS bias diode carried a full IBI unit.

## Fix

The loads are switched with the mode (MSBS, MSKS), OBB and OBL are pulled low while idle, the ramp copy has its own switch, and the PMOS diode runs at half of IBI with twice the copies. The average is now 4.02 uA (tt), 3.58 uA (slow_cold) and 4.68 uA (fast_hot) in buck-boost, and the cell draws 0.38 uA between on-times at tt.
