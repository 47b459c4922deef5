# bias_gen: start-up settling too slow

## What failed

With mirror stacks of W=1 and L=400, a 1:8 PNP pair and two pair units per side, VREF was still 59 mV high 4 ms after a 100 us ramp at tt. The start-up transistor had pulled PG almost to ground, IPTAT overshot, and VREF peaked at 2.6 V.

## Cause

The PG node carried about 9.5 pF of stack gates, driven by about 28 nS of the diode stack. The core's positive feedback (loop gain near 0.5 with the 1:8 pair) doubles that time constant, to about 0.6 ms. A start-up that saturates the core then has to recover from twice the current.

## Fix

For a given length and current, mirror matching does not depend on width, so the stacks went to W=0.43 (about 4 pF on PG). The 1:24 pair lowers the loop gain to about 0.42, and one pair unit per side halves NG's load. The start-up device is now W=2 L=1 with 5000 um of poly in its source, which caps its current near 0.1 uA when a fast ramp couples X high. VREF is within 1 % at 1.29 ms (tt), 1.42 ms (slow_cold) and 1.15 ms (fast_hot) (`vref_block_startup`).
