# Power-up benches started from the operating-point guesses

## What failed

After the bias core's starting guesses (`.nodeset` on PG, NG, IPTAT and VREF) were added to every command bench, `start_empty` at tt gave no value (BIAS_OK never rose in 5 ms), and `powerup_latches` saw BIAS_OK only after 8.3 ms.

## Cause

Both benches start with `uic`. ngspice then takes the nodeset values as the initial node voltages, so at t = 0 PG sat at 1.07 V and VREF at 1.19 V with VSTOR at 0 V. As VSTOR ramped, PG rose above the rail, the mirrors stayed off and the core waited for its slow DC start path.

## Fix

The guesses moved into `OP_GUESS` in `falbuck/benches.py`, which only the decks that begin at an operating point include. With it `start_empty` gives BIAS_OK at 626 us and 31 pulses in its window (tt), and `powerup_latches` BIAS_OK at 652 us. A deck whose `.ic` or `.nodeset` names a node that does not exist now fails, because ngspice only warns and ignores it.
