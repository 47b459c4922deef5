# bias_gen: slow start from the zero state at slow_cold

## What failed

From the zero-current state with VSTOR steady, VREF took 27.7 ms to settle at tt and did not settle within 40 ms at slow_cold (134 ms in a longer run).

## Cause

The only always-on element is the four-diode stack that lifts X. It is held to 0.23 nA at 3.3 V tt and 1.5 nA at 3.3 V fast_hot once the core runs, so it gives under 1 pA at slow_cold below about 2 V. X then charges slowly, and MND releases it as soon as NG moves, well before the core reaches full current. The core then grows on its own through several picofarads.

## Fix

X lost most of its capacitance (CST 2x2, a small injector gate), the injector is stronger at low gate voltage, and NG's load shrank. The same bench now gives 5.7 ms (tt), 87.9 ms (slow_cold) and 1.07 ms (fast_hot) (`vref_block_dcstart`).

Two weaknesses remain. At slow_cold, BIAS_OK rises at 36.1 ms, 50 ms before VREF settles, because the level detector compares ratios and cannot tell a partly started core from a running one. On VSTOR ramps of seconds the core starts from this DC path (22 ms at 2.5 V and 50 ms at 2.2 V, tt), so its start, and with it BIAS_OK, can come later than the 5 ms ramp of `vref_block_biasok` shows.
