# osc: phase path lost its sequence in the closed loop

## What failed

`osc` met `osc_block_timing` at the three corners, but inside the macro `valley_buck` at tt failed: about 42 us into a buck burst an off-time collapsed to about 50 ns and PHI fired again. Within one 11 ns time step the phase latch flipped with no comparator event (RAMP2 at 0.05 V against a threshold of 0.60 V). With Gear integration the collapse went away, but the on-times scattered from 0.41 us to 0.66 us.

## Cause

Several nodes of the phase path had no static drive. The comparator outputs were pulled up by a PMOS whose gate was the moving amplifier node, and the phase latch and the PHI driver were built from series stacks whose middle nodes float when both devices are off. The simulator put those nodes far outside the rails (247 V on a latch stack node, -19 V on the PHI driver), and from there a kick reached the latch output.

## Fix

The phase path was redrawn so that every node is held by a static path in every state. Three ramps now carry the state (RAMP1 the on-time, RAMP2 the off-time, RAMP3 a short step that empties RAMP1), each capacitor is emptied through about 100 kohm once the next one has tripped, and each comparator (PMOS pair, NMOS mirror, a second stage on its own bias line) drives a full-swing output with a keeper. Every stack node of the steering gates and the PHI output is held at VSS while its gate is off, and all three capacitors are emptied while RUN is low.

With the new cell, `osc_block_timing` gives on-times of 0.652, 0.694 and 0.598 us and off-times of 1.307, 1.387 and 1.207 us at tt, slow_cold and fast_hot, and `valley_bb` and `valley_buck` at tt regulate (1.4960 V and 1.4970 V, with trtol 3). The mode and STARTED latches of `ctrl_logic` showed the same kind of flip afterwards, which is in `ctrl_logic-latch-time-step.md`.
