# Latches that flipped inside one time step

## What failed

`valley_buck` at tt failed because the boost switch pulsed in the seventh cycle of a buck burst at 2.5 V in, and `mode_sweep` failed the same way at 2.35 V in. A run that saved the latch nodes showed the mode latch and the STARTED latch both falling between two time points 46 ns apart, 0.1 us after PHI fell, with BUCK, RUN, BIAS_OK and the latch inputs steady at both points.

## Cause

The flip is numerical. A static latch with steady inputs cannot change state, and the same run shows the stack nodes inside the NAND gates of `ctrl_logic` at up to 12.6 V and a PMOS stack node in `ilim` at -3.8 V, far outside the rails, in time steps of tens to hundreds of nanoseconds. ngspice accepted those steps because its truncation error estimate, scaled by `trtol` (7 by default), left room for them. The same deck (valley_buck, tt, 2.5 V in) was run with other settings:

| Setting | Flip seen |
|---|---|
| default (trtol 7) | mode and STARTED latches in the 6th off-time |
| Gear integration | mode latch, twice |
| trapezoidal damping (xmu 0.3) | mode and STARTED latches |
| chgtol 1e-16, and 1e-18 | mode latch |
| trtol 2 | mode latch once, before the first pulse |
| trtol 3 | none in 25 pulses |
| trtol 1 | none in 13 and in 24 pulses |

## Fix

At first every sign-off run used `trtol=3`, on the nine runs of the table above. That was not enough: at trtol 3 the limit latch still cleared in one 20 ns step, and on-times came out 8 % short of a run whose step was capped at 2 ns. The switching benches now cap the step with a bench clock instead, and every switching bench fails on a latch change that no input edge explains. The comparison behind the cap is in `bench-time-step.md`.
