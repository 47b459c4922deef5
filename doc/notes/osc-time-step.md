# osc: start-up figures that moved with the time step

## What failed

For one intermediate design, the VREFB error 100 ns after RUN at slow_cold read 62 mV with a 2 ns maximum step, 23 mV with 1 ns and 34 mV with 0.5 ns, so a pass at one step size meant nothing.

## Cause

That start-up overshot to about 1.5 V and rang, and the ringing phase at 100 ns depended on small numerical differences. The design had no margin, and the coarse step hid it.

## Fix

The start-up was reworked (the two notes above) until it settles without large overshoot, and the bench runs with a 1 ns maximum step. With the final cell, 1 ns and 0.5 ns runs at slow_cold and fast_hot agree within 1.9 mV on the VREFB error at 100 ns and within 5 ns on the on-time.
