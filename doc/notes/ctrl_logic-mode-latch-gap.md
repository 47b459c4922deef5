# Mode latch open before the first pulse of a burst

## What failed

The first cut of `ctrl_logic` opened the mode latch whenever RUN was high and PHI low. The sequence bench (`logic_block_sequence`, all three corners) raised RUN 0.2 us before PHI, and in that gap the latch copied BUCK. The first pulse of the burst then ran in buck-boost although the latch held buck from the last burst.

## Cause

RUN high with PHI low is true in two places: the off-times of a burst, and the short gap between RUN rising and the oscillator's first edge. In the macro that gap is only a few gate delays, but the mode comparator has just been powered and its output is low (buck-boost) there, so the latch can be written with a decision that was never made.

## Fix

A small NAND latch (STARTED) is set by the first on-time of a burst and cleared with RUN. The mode latch is enabled by STARTED and PHI low, so it opens only in real off-times and keeps the last burst's mode for the first pulse. The sequence bench now expects that, and passes at tt, slow_cold and fast_hot with no errors.
