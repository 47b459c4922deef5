# mode_comp: running current over its share

## What failed

`modecomp_block_iq` gave 2.06 uA at fast_hot while RUN was high at the highest input (3.0 V), against the 2 uA share of the running budget. tt gave 1.93 uA and slow_cold 1.77 uA.

## Cause

At fast_hot the IBM termination takes 1.0 uA, the tail 0.25 uA and the second-stage sink 0.06 uA from VSTOR, and the 4.7 Mohm divider 0.71 uA from VIN, because high_po is at its low corner there.

## What was tried

A tail of one eighth of IBM instead of a quarter cut the current to 1.94 uA, but BUCK then needed 0.25 us after RUN at slow_cold and the sampled trips left their window. The decision time is set by the first stage slewing OUT1 down from VSTOR, where it rests while RUN is low, so the tail current is the wrong place to save. A smaller PMOS mirror did not help either.

## Fix

The divider units are now 249.3 um instead of 209.5 um, which makes the string 5.6 Mohm with the same ratios, and CT grew from 3.3 um to 3.6 um square to keep the taps landing near their final value. The tap settles within about 30 ns of RUN, well inside the comparator's own decision time.

| Corner | Running current at 3.0 V in (buck) | BUCK after RUN at 2.5 V in | Trip sampled 0.2 us after RUN | Trip under a burst |
|---|---|---|---|---|
| tt | 1.83 uA | 0.133 us | 2.240 V | 2.244 V |
| slow_cold | 1.69 uA | 0.153 us | 2.282 V | 2.247 V |
| fast_hot | 1.94 uA | 0.122 us | 2.180 V | 2.244 V |

The sampled trip at fast_hot lies 64 mV under the burst trip because CT overshoots the tap there and the hysteresis holds the early decision. It is still inside the 2.0 V to 2.4 V of the trip rows. The figures in the table are without mismatch.

With five mismatch samples at each corner the trip sampled 0.2 us after RUN lies between 2.159 V and 2.282 V, and BUCK rises between 0.101 us and 0.153 us after RUN at 2.5 V in.
