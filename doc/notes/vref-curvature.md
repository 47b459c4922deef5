# vref: zero-TC point above 1.200 V

## What failed

VBE of the PNP plus a PTAT drop is flat near 1.22 V with this kit's PNP at 20 nA. Set to 1.200 V with an ideal PTAT current, it read 2.1 mV high at 0 C and 5.6 mV low at 70 C, against a curvature budget of 3 mV.

## Cause

The zero-TC voltage of VBE plus PTAT is fixed by the PNP's bandgap and temperature exponent, not by the current density (four PNPs in parallel gave the same).

## Fix

R3 (31 x 2000 um) sits across the PNP and draws VBE/R3, about 9 nA of the 21 nA. The PNP current then rises faster than PTAT, which lowers the zero-TC voltage. R2 and R3 were set together for 1.200 V at 27 C: VREF reads 1.1995, 1.2000 and 1.2005 V at 0, 27 and 70 C (`vref_block_tc`, tt).
