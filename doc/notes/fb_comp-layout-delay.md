# fb_comp: EN delay after extraction

With the redesigned comparator drawn and the core extracted, `hyst` at tt gives a hysteresis of 33.1 mV, a lower trip 2.3 mV under VREF and an EN delay of 77 us on the 0.08 mV/us ramp. On the schematics the same bench gives 30.1 mV, 0.7 mV under and 21 us. The delay is over the 35 us budget, which is set at slow_cold, and slow_cold was not run on the extracted core.

The comparator runs on nanoamps, so the wiring on its high-impedance nodes matters. In the first drawing OUT1 and DIODE sat on neighbouring tracks over the whole input pair and load mirror, with 43 fF between them, and DIODE carried 154 fF in all. The delay was then 101 us. Moving the ICOMP mirror ahead of the input pair, putting the second-stage source MNS with the output stage and leaving an empty track between OUT1, DIODE and HS brought OUT1 to DIODE down to 19 fF and the delay to 77 us.

What is left is mostly the length of the OUT1 and DIODE tracks across the ten 1.5/20 input units and the four halves of the load mirror, and HS, which runs from the hysteresis source at the left to its switch at the right. A denser placement (input pair in two rows, mirror beside it, the switch next to MNH) is the next step, together with a slow_cold run of `hyst` on the extracted core.

Runs: `signoff sim signoff/falbuck.toml hyst --corner tt`, with and without `--schematic`.
