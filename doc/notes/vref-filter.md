# vref: filter time constant set by the R2 branch

## What failed

The first filter was RF (six units, 12 Mohm) and CF (10 pF) at VREF, meant for 120 us. VREF settled far more slowly than that after start-up.

## Cause

IPTAT is a current, so the filter also sees the branch below the IPTAT node, R2 plus the PNP in parallel with R3, about 33 Mohm. By hand that puts the time constant near 0.45 ms.

## Fix

The main capacitor (CR, 34x34, 2.4 pF) now sits on the IPTAT node against that branch. A small RF and CF stage (three units, 0.7 pF) follows for what VSTOR couples into the node. The measured time constant is 130 us (tt), 158 us (slow_cold) and 103 us (fast_hot), with the pole at 1.23 kHz at tt (`vref_block_filter`).
