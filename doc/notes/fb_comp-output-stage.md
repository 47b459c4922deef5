# fb_comp: slow EN edges from the Schmitt trigger

## What failed

The first regenerative output was a Schmitt trigger on OUT2 (L = 0.5 and 1) whose output was EN itself. In `fbcomp_block_edge` EN rose in 205 ns at tt on the 0.01 mV/us ramp and in 89 ns at fast_hot. The edge had a slow foot: EN crept from 0.08 V to 0.6 V over about 170 ns and then finished in 20 ns. While OUT2 crossed the thresholds the trigger drew 10 uA to 40 uA for several microseconds.

## Cause

The feedback devices of a Schmitt trigger (MPF, MNF) act through the stacks, so their loop gain is small until the output has moved a good part of the way. EN loads the trigger with the control logic and about 10 fF of wire, so the foot was long. The crossing current flows through the input and feedback devices while OUT2, a node driven by a few nanoamperes, passes between the thresholds.

## Fix

The trigger now drives an internal node X, with L = 2 to cut the crossing current to a few microamperes, and two inverters buffer X onto EN. The inverters switch in the middle of the edge of X, so EN rises in 0.8 ns to 1.05 ns and falls in 0.55 ns to 0.66 ns at the three corners, with no foot. The trigger thresholds lie at about 0.38 and 0.7 VSTOR, which leaves at least 0.5 V between OUT2 and the other threshold after the edge throws OUT2 back.
