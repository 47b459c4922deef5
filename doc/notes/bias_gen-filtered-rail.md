# bias_gen: a microamp state with the buffer on the filtered rail

## What failed

After the core moved behind the RS and CS supply filter, the operating point at slow_cold drew 1.2 uA with BIAS_OK low and VREF 13 mV low. Without node guesses the operating point did not converge at all and silently became a transient one.

## Cause

The BIAS_OK inverters also sat on VS. With Q near their threshold they drew a crowbar current through RS, VS dropped towards the level detector's threshold, and Q stayed in the middle. That is a genuine, if unstable, DC solution.

## Fix

The second inverter runs from VSTOR, and the first one is small (0.42/2) on VS, so it keeps VSTOR ripple away from Q without loading VS. The operating point now converges to the running state at every corner with no guesses (38 nA at slow_cold).
