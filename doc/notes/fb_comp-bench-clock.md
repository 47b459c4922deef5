# fb_comp: a bench clock that did not start

## What failed

`fbcomp_block_edge` forces a time point every 2 ns while OUT2 or EN is away from the rails, through a `d_osc` whose frequency follows a window signal. With the clock idling at 1 kHz, the first tt run resolved the EN edges at the upper trip but not at the lower one: OUT2 spent 7 us between the rails with 1 us steps, and EN went from 0.05 V to 2.88 V in one 250 ns step. The measured rise time (205 ns) was the step, not the edge.

## Cause

`d_osc` does not always follow a change of its control input at once. In a bench of its own (a window opening 7 us long at different times), a clock idling at 1 kHz or 10 kHz and switching to 125 MHz missed windows that opened late in its slow half-period, and ran correctly in others. Idling at 100 kHz it ran in 16 of 16 windows. The same miss was seen at 12.5 MHz to 125 MHz with a 1 kHz idle, while 2.5 MHz with a 1 kHz idle (the setting of the switching benches, 100 ns) ran in every case tried.

## Fix

The deck's clock idles at 100 kHz and its window opens when OUT2 or EN is more than 50 mV from either rail. The deck also checks its own steps: a step longer than 2.5 ns in which EN moved by more than 5 % of VSTOR, or which began or ended with OUT2 in the middle half of the rail, voids the run, and no figure is printed. Every nominal run since shows none.
