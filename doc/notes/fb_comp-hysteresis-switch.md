# fb_comp: kicks from the hysteresis switch

## What failed

The hysteresis of the new comparator is a sink of 0.8 ICOMP (MNH) that is added to the diode side of the mirror while EN is high. Wherever its switch sat, its first versions pushed OUT1 against the EN edge that had just happened. The runs were a copy of `fbcomp_block_edge` at tt that also saved the internal nodes.

| Version | OUT1, first 2 us after EN rises | Other nodes |
|---|---|---|
| switch in the source, no capacitor on ICOMP | -64 mV, OUT2 thrown back from 1.12 V to 1.75 V | ICOMP +18 mV |
| switch in the drain (between DIODE and MNH) | -60 mV | DIODE -11 mV |
| steering pair, MNH to DIODE or to VSTOR | -9 mV | none over 1 mV |
| switch in the source, 0.45 pF on ICOMP | -33 mV | ICOMP -6.7 mV, DIODE +7.3 mV |

## Cause

In the source, the switch node (HS) floats up to about 0.33 V while EN is low and drops to 0 V when EN rises, which couples through the gate of MNH into ICOMP and lets MNH draw its channel charge from DIODE. In the drain, the switch node rests at 0 V and charges to the level of DIODE from DIODE itself. OUT1 follows DIODE closely because MP2 (8/20) couples them through its channel, so a few millivolts at DIODE become tens of millivolts at OUT1.

The steering pair keeps HS within 0.1 V of one level and gave the cleanest edges, but its sink runs from VSTOR while EN is low. To stay within 50 nA the OUT2 sink then had to drop to 2 nA, and the delay on the 0.08 mV/us ramp grew to 31 us to 32 us at tt and fast_hot (from FB crossing VREF). A shorter MNH (0.84/4 instead of 1.6/8) cut the kick to -9 mV, but its ratio to the tail tracked poorly and the hysteresis read 20.2 mV at slow_cold and 35.4 mV at fast_hot.

## Fix

MNH keeps the tail's length (1.6/8), its switch stays in the source, and ICOMP has a 15x15 MIM capacitor (about 0.45 pF) to VSS inside `fb_comp`. The remaining kick (OUT1 -22 mV to -33 mV at the three corners) comes about a nanosecond after EN has reached the rail, and the Schmitt trigger on OUT2 keeps at least 0.5 V between OUT2 and its other threshold, so it cannot turn EN back. Within a microsecond the hysteresis current lifts OUT1 by 350 mV to 410 mV. The idle current stays at 48.4 nA at 3.3 V, tt (`fbcomp_block_iq`).
