# ilim: blanking window out of range

## What failed

The first blanking window was about 190 ns at tt. After that was fixed, buck-boost windows came out at 24 ns (fast_hot) and 36 ns (tt) while buck windows were 53 ns and 64 ns (`ilim_block_trip`). The window must lie between 50 ns and 100 ns.

## Cause

First, the blanking comparator was a PMOS pair in its own well, and its switched tail had to charge the well before the comparator could decide. Second, in buck-boost the reference switch MRBS pulls about 28 drain overlaps down at ON, which kicked the PMOS bias line PB by up to 170 mV at fast_hot. The ramp copy on PB then ran many times its nominal current for about 30 ns.

## Fix

The blanking comparator is an NMOS pair with its tail copied from IBI, so it is ready in a few ns. The ramp takes its current from its own PMOS diode (PBL), away from the reference switch. A compensating capacitor from EBB to PB was tried first, but no single size suited all three corners. The window is now 75 ns to 82 ns in buck-boost and 64 ns to 71 ns in buck over the three corners.
