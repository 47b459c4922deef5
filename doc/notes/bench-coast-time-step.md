# Mode latch flipped when the step shrank after a coast

## What failed

`mode_step` at tt stopped with the mode latch changing from buck-boost to buck at 1242.70 us, just before the second burst, with RUN low and MSETB, MRESETB and BIAS_OK steady at VSTOR. `powerup_peak` at tt did the same at 658.17 us, between BIAS_OK and the first rise of EN. In both runs the step had been 1 us through a stretch with no switching and fell to a few ns in one point, and the latch moved in that point.

## Cause

This is the artefact of the control logic's latch note (a static latch with steady inputs flipping when ngspice takes long steps), seen here at the step change after a long coast. Nothing in the circuit can change MODE with those inputs.

## Fix

Both benches keep the step at 50 ns or less everywhere, and at 2 ns while EN or RUN is high. A cap from RUN alone was tried in `powerup_peak`, to skip the stretch where EN wanders while VSTOR ramps, but at slow_cold RUN then rose to 1.96 V in one 10 ns step with PREB still at 2.33 V, on EN's slow rising edge. A 2 ns cap from BIAS_OK on made the run take 9 minutes at slow_cold, nearly half of it in the 88 us between BIAS_OK and EN. The latch check still runs on every point after BIAS_OK.
