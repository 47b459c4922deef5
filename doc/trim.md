# Production trim

VREF is trimmed once, at 27 C, with one measurement. The 4-bit code TRIM[3:0] sets the PTAT resistor of the reference in steps of 0.4 % of VREF (4.8 mV). VREF rises with the code, and code 1000 is the middle of the range, so the codes reach 8 steps down (0000, -3.2 %) and 7 steps up (1111, +2.8 %).

## Procedure

1. Power the part with VSTOR at 2.9 V and TRIM at 1000, at 27 C, with the regulator resting (output above its upper trip, so nothing switches), and raise TEST_EN.
2. Wait for VREF to settle (its filter has a time constant of about 120 us; 2 ms is ample) and measure it at VREF_TEST with a meter of at least 100 Gohm in parallel with at most 10 pF. The test switch then reads within 1 mV of VREF (row `vref_test_reading`). A meter of 10 Gohm would read about 4 mV low, because about 40 Mohm sits behind VREF.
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

Every trimmed bench (`vref`, `iq`, `hyst`, `psrr`, `startup`, `valley_bb`, `valley_buck`, `mode_sweep`, `mode_step` and the regulation review runs) calls this same procedure. It first simulates the part at 27 C and 2.9 V with code 1000 and TEST_EN high, with the corner's process and the sample's mismatch, reads VREF_TEST across the meter model (100 Gohm and 10 pF), and passes that reading to `falbuck.trim.trim_code`. The measurement run then uses the resulting code at the corner's supply and temperature, with TEST_EN low. Both runs instantiate the same netlist, meter included, so a mismatch sample draws the same devices in both. The power-up benches start at code 1000, as a part does before its register is written.
