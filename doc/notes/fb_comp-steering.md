# fb_comp: stable mid-rail state from the hysteresis switches

## What failed

With MX dumped to VSTOR through a PMOS switch while EN is high, `fbcomp_block_hyst` at fast_hot never saw EN toggle. The operating point sat with EN at 2.82 V of 3.3 V and OUT2 at 1.39 V, and the transient stayed there over the whole triangle.

## Cause

With EN part way, both steering switches conduct, and VSTOR reaches OUT1 through the dump switch and the OUT1 switch in series. That path pushes OUT1 up as EN falls, which is negative feedback around the second stage. It outweighed the positive feedback of moving MX, so a mid-rail state was stable. The PMOS switches leak enough at 70 C to make it so at fast_hot first.

## Fix

MS2 now returns MX to the diode side (DIODE) instead of to VSTOR. An overlap of the two switches then only ties OUT1 to DIODE, which sits at the balance point and cannot hold EN mid-rail. The tail current still keeps its path, so VREF sees no step. Moving MX to the diode side changes the hysteresis from n UT ln(5/3) for units 3 + 2 against 5 to n UT ln(5/3) for units 4 + 1 against 5 (EN high gives 4 exp(x) = 5 + exp(x)), so the unit count changed with it. The bench now toggles at every corner and at fast_hot with VSTOR at 2.5 V.

The redesigned comparator has no steering switches. Its hysteresis is one switched current into the diode side, described in the note on the hysteresis switch.
