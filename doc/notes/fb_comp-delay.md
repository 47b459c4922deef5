# fb_comp: EN delay on the slow FB ramp

## What failed

The first cut of the comparator (tail 20 nA, input units 2.5/8, mirror 10/20 with two fingers, second-stage PMOS 1/2) was too slow at the lower trip. On the 0.08 mV/us ramp of `fbcomp_block_hyst`, EN rose 36.2 us after FB crossed VREF at tt and 43.7 us after it at fast_hot. The slow upper trip also added to the hysteresis, which read 41.6 mV at fast_hot.

## Cause

While FB is above VREF, OUT1 rests only about 0.1 V above TAIL, but the PMOS second stage switches near VSTOR - 1 V. Near the trip the first stage drives OUT1 with a current that grows from zero with the ramp, so the delay goes as the square root of OUT1's capacitance times its swing. The swing grows with VSTOR, which is why fast_hot (3.3 V) was the slowest corner.

## Fix

We raised the tail to 3x ICOMP (30 nA) and took capacitance off OUT1: input units of 1.5/20, a mirror of 8/20 and a second-stage PMOS of 0.42/1. The same bench now gives 23.0 us at slow_cold, 26.3 us at tt and 29.5 us at fast_hot, and 31.3 us at slow_cold with ICOMP 40 % low (6 nA). The block draws 45 nA at 3.3 V, tt (`fbcomp_block_iq`).

Two other cures were tried and dropped. A diode clamp from VSTOR holding OUT1 just under the second-stage threshold shortened the swing, but its level tracked that threshold poorly, and at fast_hot the two met and the comparator stuck. An NMOS second stage switching near 0.75 V also shortened the swing, but the input pair was then only just saturated at the switching point, and EN rose 3 mV (tt) to 6 mV (fast_hot) before FB reached VREF.

The redesigned comparator keeps this tail and these input units. Its second stage and output differ, and its delay is covered in the note on the second stage.
