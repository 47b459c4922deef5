# mode_sweep over its CPU time

## What failed

With trtol 3 `mode_sweep` at tt took 848 s of CPU, over the 10 minutes a run may take. Of its 40259 time points, 15339 fell in the two idle gaps between bursts, where nothing switches.

## Cause

The bench inductor was 10 uH with 0.3 ohm in series and nothing else. After each burst the switch nodes and the inductor form a tank at about 13 MHz whose only loss was that 0.3 ohm, a Q near 2700, so it rang for hundreds of microseconds and ngspice followed every cycle. A real inductor loses far more at 13 MHz in its core, with a Q of a few tens there.

## Fix

The inductor model has 20 kohm across it for the core loss, a Q near 25 at the ringing frequency. At 100 kHz its Q stays 20, as the specification gives, and the loss at the switching rate is under 1 % of the output power. The gaps then took 1306 and 1297 points, and the run 25910 points in all.

The two bursts still took most of the time, so the bench moved its buck level from 2.35 V to 2.60 V, which cuts that burst from 34 pulses to 21, and stops four pulses into the last burst, once its valley has passed (the valley of each burst falls inside its first on-time). The mode trips themselves are judged by `mode_trip_rising` and `mode_trip_falling`. The CPU time of the present bench is in `benches/README.md`.
