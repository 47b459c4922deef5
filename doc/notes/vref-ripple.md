# vref: VSTOR ripple on the raw node and the emitter

## What failed

Under the 200 mV, 1 MHz square the IPTAT node carried 152 mV peak to peak and the PNP emitter 38 mV. VREF moved 10 mV within 100 us.

## Cause

The wide IPTAT cascode (W=200) coupled VSTOR into the IPTAT node through its drain junction, which sits in the VSTOR n-well, and through its gate overlap to PG. That node had almost no capacitance of its own. The trim-switch gates follow VSTOR, so they coupled it into the emitter.

The bench also misled us for a while. A PULSE source starts its operating point at its low level, so the rippled run also held a 100 mV supply step, which alone produced a 5 mV peak.

## Fix

CR now holds the IPTAT node, the cascodes are W=20, the trim switches are minimum size, and CE (1 pF) holds the emitter. That left 0.55 mV and 0.46 mV of ripple on the two nodes. bias_gen also runs behind an RC supply filter (RS, CS 10 pF). The bench starts its square at the mean level. The peak disturbance is 0.14 mV (tt), 0.06 mV (slow_cold) and 0.07 mV (fast_hot) over 0.8 ms (`vref_block_ripple`).
