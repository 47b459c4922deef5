# bias_gen: a second stable state on slow ramps

## What failed

On a 20 ms VSTOR ramp the core started near 1.4 V but stayed at a fraction of its current. At slow_cold NG ended at 1.06 V against 1.48 V at the proper point, and VREF at 9 mV. A DC operating point found the proper state, so only a transient showed it.

## Cause

The cascode above MN2 took its gate (NC) from a diode leg fed by a mirror of PG. With little current in the core, NC was low (0.71 V), the cascode held MN2's drain 1 mV above its source, MN2 carried almost nothing, and PG stayed near VS. That state held itself.

## Fix

The cascode MNC2 now takes its gate from NG and is 20 times wider than MN2, so MN2 keeps about nVT ln 20 of drain voltage whatever the current, and no other leg can starve it. On the same ramp the core reaches full current by about 2.3 V (tt) and 2.25 V (slow_cold), and VREF settles at its DC value.
