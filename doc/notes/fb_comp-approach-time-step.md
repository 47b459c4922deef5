# RUN set by the simulator while the comparator approaches its trip

## What failed

`valley_bb` at fast_hot, with the new comparator, stopped on its latch check: RUN, PHI and F3 of `ctrl_logic` rose together in one 2 ns step at 858.50 us, with EN, PREB and F2 steady, about 1 us before EN rose (859.48 us).

## Cause

The switching benches cap the time step only while EN or RUN is above 0.3 V, so the approach to the trip runs at 1 us steps. In that approach OUT2 passes through the thresholds of the Schmitt trigger, where the trigger conducts, and at 858.50 us ngspice cut its step from 1 us to 2 ns. The latch state that came out of that step had RUN set. A copy of the same deck (same netlist and trim code) with the step capped at 100 ns throughout saw no such change: EN rose at 859.444 us and RUN 1 ns after it. So the flip belongs to the large step, like the flips in the note on latches that flipped inside one time step, and the new comparator only gives the simulator a harder step to take there. The old comparator moved EN slowly enough for the cap to take over before this point.

## Fix

Not made, because it belongs to the switching benches: their step cap must also cover the comparator's approach, for example while OUT2 of `fb_comp` is away from both rails, or for the last 50 us before EN rises. The comparator's own bench (`fbcomp_block_edge`) already caps the step there.
