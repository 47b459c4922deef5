# Production trim

VREF is trimmed once, at 27 C, with one measurement. The 4-bit code TRIM[3:0] sets the PTAT resistor of the reference in steps of 0.4 % of VREF (4.8 mV). VREF rises with the code, and code 1000 is the middle of the range, so the codes reach 8 steps down (0000, -3.2 %) and 7 steps up (1111, +2.8 %).

## Procedure

1. Power the part with VSTOR at 2.9 V and TRIM at 1000, at 27 C, with the regulator resting (output above its upper trip, so nothing switches).
2. Wait for VREF to settle (its filter has a time constant of about 120 us; 2 ms is ample) and measure it.
3. Run `python3 -m falbuck.trim VREF`, with VREF in volts. It prints the code as four bits, TRIM3 first.
4. Program that code. A part whose code falls outside 0000 to 1111 is rejected, because its error is larger than the trim range.

The code is `8 + round((1.200 V - VREF) / 4.8 mV)`, with half steps rounded up.

| Reading at code 1000 | Printed | Exit status |
|---|---|---|
| 1.2000 V | `1000` | 0 |
| 1.1856 V (three steps low) | `1011` | 0 |
| 1.2048 V (one step high) | `0111` | 0 |
| 1.2432 V (needs code -1) | nothing, "reject" on stderr | 3 |
| 1.1616 V (needs code 16) | nothing, "reject" on stderr | 3 |
| `abc`, empty, `nan`, or outside 1.0 V to 1.4 V | nothing, "error" on stderr | 2 |

A reading outside 1.0 V to 1.4 V is taken as a broken part or a broken measurement, not as a trim case.

## In the benches

Every trimmed bench (`vref`, `valley_bb`, `valley_buck`, `mode_sweep`) calls this same procedure. It first simulates the part at 27 C and 2.9 V with code 1000, with the corner's process and the sample's mismatch, and passes the simulated VREF to `falbuck.trim.trim_code`. The measurement run then uses the resulting code at the corner's supply and temperature. Both runs instantiate the same macro netlist, so a mismatch sample draws the same devices in both.

The simulated measurement is taken at the internal VREF node. The macro has no VREF test port yet, so a tester cannot make this measurement on silicon. That is an open item (see `signoff/pending`).
