# EN never completes its swing at fast_hot

## What failed

At fast_hot (3.3 V, 70 C) `valley_bb` and `valley_buck` give no valley: EN never crosses half of VSTOR, so the benches cannot find the burst they measure. In a 3 ms run of `valley_buck` EN peaked at 1.57 V while the oscillator pulsed 66 times and held VOUT between 1.491 V and 1.495 V. In the present 49 us window after the first pulse, EN peaks at 1.59 V (buck-boost, 0.6 V in, six pulses, VOUT 1.488 V) and 1.57 V (buck, 2.5 V in, two pulses, VOUT at least 1.491 V). At tt and slow_cold EN swings to the rail and both benches pass.

## Cause

Not established yet. What the runs show: RUN is set by the level of EN (its asynchronous set), so the first pulse starts when the slowly rising EN crosses the NAND's threshold, below half of VSTOR. That pulse lifts FB by a few millivolts, and the comparator, with a delay of about 26 us on a slow ramp (`hyst`), turns EN back before it has reached the rail. RUN then clears at the end of the on-time, so the loop runs single pulses with EN in mid-rail. The output stage of `fb_comp` pulls OUT2 down with a 5 nA sink, and leakage against that sink at 70 C is the first suspect for the slow, incomplete swing.

## Fix

Not fixed. The regulation itself holds (VOUT inside 1.44 V to 1.56 V in every run above), but a mid-rail EN is not a logic level, and the gates it drives then conduct through. The likely remedy is positive feedback on the comparator's output so that EN always completes its swing once it starts. The four valley and output-charge rows are listed in `signoff/pending` until then, and the valley benches now stop on the first pulse as well as on EN, so such a run ends after 49 us instead of running 3 ms of pulses.
