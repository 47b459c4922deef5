# osc: supply current over budget

## What failed

The first complete cell drew 5.77 uA from VSTOR at tt while RUN, and 5.59 uA at fast_hot, without IBM and IBI (`osc_block_timing`). The budget is 5 uA.

## Cause

Both comparators were biased through the whole period, the long-channel bias fed the amplifier tail for the whole burst (1.6 uA at fast_hot), and the boost mirror and the bias branch added their own current.

## Fix

Each comparator is now powered only in its own phase (MCW1, MCW2), since comparator 1 is needed only while PHI is high and comparator 2 only while it is low. The start-up bias turns off once the amplifier balances, and the tail then follows the string current. The comparator tails were trimmed to 0.6/2. The cell now draws 4.10 uA (tt), 3.66 uA (slow_cold) and 4.73 uA (fast_hot).
