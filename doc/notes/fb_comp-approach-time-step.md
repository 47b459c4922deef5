# RUN set by the simulator while the comparator approaches its trip

## What failed

`valley_bb` at fast_hot, with the new comparator, stopped on its latch check: RUN, PHI and F3 of `ctrl_logic` rose together in one 2 ns step at 858.50 us, with EN, PREB and F2 steady, about 1 us before EN rose (859.48 us).

## Cause

The switching benches cap the time step only while EN or RUN is above 0.3 V, so the approach to the trip runs at 1 us steps. In that approach OUT2 passes through the thresholds of the Schmitt trigger, where the trigger conducts, and at 858.50 us ngspice cut its step from 1 us to 2 ns. The latch state that came out of that step had RUN set. A copy of the same deck (same netlist and trim code) with the step capped at 100 ns throughout saw no such change: EN rose at 859.444 us and RUN 1 ns after it. So the flip belongs to the large step, like the flips in the note on latches that flipped inside one time step, and the new comparator only gives the simulator a harder step to take there. The old comparator moved EN slowly enough for the cap to take over before this point.

## Fix

Partly made. The switching benches now cap the step at 100 ns between bursts (`QUIET_STEP_NS`), as in the copy above. Holding the 20 ns cap also while OUT2 is above 0.3 V was tried and dropped: OUT2 stays above that level through most of the gap between bursts once the comparator has tripped, and a `valley_bb` run then passed 25 minutes. With the 100 ns cap, `valley_bb` at slow_cold still set RUN in one 7.5 ns step about 20 ns before EN rose, so a flip of this kind can still fail a run, and the run then gives no value. The comparator's own bench (`fbcomp_block_edge`) caps the step at 2 ns wherever EN or OUT2 moves.
