# Gate drive runt when the current limit clears

## What failed

In the review run `burst_ends` (2.1 V in, 5 mA, tt) the current limit ended an on-time at 386.698 us, and ON then rose again for 10 ns, from 386.864 us to 386.874 us, as PHI fell.

## Cause

The limit latch was cleared by PHI low (LIMB was a NAND of PHI, BIAS_OK and LIM), and ON is a NAND of RUN, PHI and LIMB. While PHI fell, the two gates saw it cross at different levels, because PHI drove a different input of each stack. The latch cleared while the ON gate still read PHI as high, so ON was enabled again for a moment.

## Fix

PHI now enters the logic through one inverter, XPHIB. Its output drives a copy of PHI (PHIS) for the ON gate, and a delay of a long-channel inverter into a 220 fF MIM capacitor, which gives PHID: PHI with its fall delayed. The limit latch is cleared by PHID low, so it lets go only after the ON gate has seen PHI low, however slowly PHI falls.

| Corner | PHIS after PHI | PHID fall after PHI |
|---|---|---|
| tt | 1.4 ns | 40 ns |
| slow_cold | 1.8 ns | 64 ns |
| fast_hot | 1.2 ns | 29 ns |

PHID rises with PHI through the same NAND, so the latch can be set anywhere in the on-time. The delay only has to be shorter than the 1.1 us off-time.

`logic_block_sequence` has a case for it: an on-time ended by ILIM, then a 200 ns fall of PHI. ON must stay below a tenth of VSTOR through the fall. The new sequence passes all 30 checks at tt, slow_cold and fast_hot. The same deck run on the old schematic gives nine errors at tt, among them ON rising to 0.59 V during the slow fall.
