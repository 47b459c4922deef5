# mode_comp: tap settling after RUN

## What failed

The rising trip as the mode latch sees it, with BUCK sampled 0.3 us after RUN rises, was far above the trip under one long burst (2.25 V) in `modecomp_block_trips` at tt. The first cut had a 5 Mohm divider, an input pair of 8/2 and nothing on node T, and its sampled trip lay above the 2.45 V top of the bench ramp. With the pair cut to 4/1 it was still 2.38 V.

## Cause

The RUN switch sits just above the taps. While RUN is low, the lower string and the taps rest at VSS and the upper string at VIN. When the switch closes, the charge that the taps, the tap-select switches, the input gate and the lower string need must come from VIN through the upper string, about 1.2 Mohm seen from the taps. The input gate was the largest lumped load, and the slowest mode took about 125 ns, so with the 4/1 pair the tap still read 4 % low at 0.3 us.

## Fix

We shrank the input pair to 4/1, cut the divider to 4.7 Mohm (0.64 uA at 3 V in, the most the 2 uA budget allows next to IBM) and put a 24 fF MIM (CT) on T. CT is charged to VIN while RUN is low and hands its charge to the taps when the switch closes, so they land near their final value. The sampled rising trip is now 2.244 V at tt, 2.277 V at slow_cold and 2.187 V at fast_hot, against 2.244 V, 2.247 V and 2.244 V under a burst.

CT is a balance, not a margin. Too much of it drives the taps over their final value, and BUCK then rises early and is held by the hysteresis. In one trial (5 Mohm, CT about 53 fF) the sampled trip fell to 2.08 V at tt. CT must be sized again once the layout's capacitances are extracted.
