# bias_gen: the NMOS pair's voltage is not PTAT

## What failed

The first core was a weak-inversion NMOS pair of ratio 8 with R1 in the source of the wide side. Its VREF fell 121 mV from 0 C to 70 C at tt. A pair probe at 4 nA gave ΔV of 102.0, 104.9 and 107.4 mV at 0, 27 and 70 C for W=20 L=20 units, where a PTAT voltage would grow by a factor of 1.256. Short units (L=2) came close (1.239) only with the wide side's drain near VSTOR, and then VREF moved 14.7 mV between 2.5 V and 3.3 V. Cascoding that drain brought the ratio back down to 1.198.

## Cause

In the kit's 5 V NMOS model the weak-inversion slope falls with temperature, so nVT ln K barely grows. Only DIBL at a large drain voltage adds a temperature-dependent term, and that drain voltage follows VSTOR. PMOS pairs are PTAT in the same probe (1.24 to 1.25), and so is the PNP.

## Fix

The NMOS pair now runs 1:1 as a follower on two PNPs of ratio 24, so R1 carries VT ln 24 (83.5 mV at tt). The pair's own slope cancels, and its offset is the only error left from it. With R3 across the vref PNP, VREF reads 1.1995, 1.2000 and 1.2005 V at 0, 27 and 70 C (`vref_block_tc`, tt).
