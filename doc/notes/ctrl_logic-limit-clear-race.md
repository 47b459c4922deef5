# Gate drive runt when the current limit clears

## What failed

In the review run `burst_ends` (2.1 V in, 5 mA, tt) the current limit ended an on-time at 386.698 us, and ON then rose again for 10 ns, from 386.864 us to 386.874 us, as PHI fell.

## Cause

The limit latch is cleared by PHI low (LIMB is a NAND of PHI, BIAS_OK and LIM), and ON is a NAND of RUN, PHI and LIMB. While PHI falls, the two gates see it cross at different levels, because PHI drives a different input of each stack. The latch cleared while the ON gate still read PHI as high, so ON was enabled again for a moment.

## Fix

Not fixed yet. The clear must come only after the ON gate has seen PHI low, for example by clearing the latch from PHI delayed through two inverters, and the sequence bench needs a case for it. The item is open in `signoff/pending` (`limit_clear_race`).
