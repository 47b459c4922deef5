# EN never completes its swing at fast_hot

## What failed

At fast_hot (3.3 V, 70 C) `valley_bb` and `valley_buck` give no valley: EN never crosses half of VSTOR, so the benches cannot find the burst they measure. In a 3 ms run of `valley_buck` EN peaked at 1.57 V while the oscillator pulsed 66 times and held VOUT between 1.491 V and 1.495 V. In the present 49 us window after the first pulse, EN peaks at 1.59 V (buck-boost, 0.6 V in, six pulses, VOUT 1.488 V) and 1.57 V (buck, 2.5 V in, two pulses, VOUT at least 1.491 V). At tt and slow_cold EN swings to the rail and both benches pass.

## Cause

The hysteresis switches of the old comparator closed together in the middle of an EN edge. ENB fell while EN was only about 1.5 V, so MS2 turned on while MS1 was still on, and the two in series tied OUT1 to the mirror diode. The second stage then turned back on and EN fell again, which is negative feedback in the middle of the transition. The output edge also kicked OUT1 (0.39 V) and FB (2.7 mV) through the gate of MS1. RUN is set by the level of EN, so the first pulse started while EN was in mid-rail, lifted FB by a few millivolts and turned EN back. `hyst` passed at fast_hot only because its 2 us step jumped over the window. With a 20 ns step EN never tripped in 2.6 ms. Making the ENB inverter slower so that ENB fell after MS1 was off let both valley rows pass at fast_hot, which confirmed the cause, but that fix depends on sizing that tracks threshold and supply.

## Fix

The comparator was redesigned so that nothing it does after an edge can work against that edge:

- The hysteresis is one current (0.8 ICOMP) that a single switch in its source adds to the diode side while EN is high. There is no second switch that could conduct at the same time, and no switch touches OUT1.
- OUT2 drives a Schmitt trigger whose own feedback finishes the edge of its output X, and two inverters buffer X onto EN. EN switches in about 1 ns, at every corner.
- OUT1 sees the output edge only through the hysteresis switch. It moves by about 30 mV against the edge within a nanosecond after EN has reached the rail, and by 350 mV to 410 mV the right way over the next microsecond.

`fbcomp_block_edge` loads EN with `ctrl_logic`, keeps the step at 2 ns or less wherever EN or OUT2 moves, and counts aborted EN edges on slow FB ramps. The nominal runs at tt, slow_cold and fast_hot give:

| Corner | Aborted edges | EN rise | EN fall | Delay on 0.08 mV/us | Lower trip | Upper trip |
|---|---|---|---|---|---|---|
| tt | 0 | 0.87 ns | 0.57 ns | 23.3 us | -0.53 mV | +29.5 mV |
| slow_cold | 0 | 1.05 ns | 0.66 ns | 22.1 us | -0.50 mV | +25.3 mV |
| fast_hot | 0 | 0.80 ns | 0.55 ns | 24.7 us | -0.54 mV | +35.0 mV |

`hyst` gives 30.2 mV at tt and 35.6 mV at fast_hot.

With the new comparator `valley_buck` at fast_hot now sees EN rise at 859.5 us. At the benches' 100 ns step cap the run then stops on the latch check: the mode latch went to buck 40 ns before the end of the first on-time, with its set and reset inputs steady, like the flips in the note on latches that flipped inside one time step. With a 10 ns cap (`--step-ns 10`) the same bench saw no latch change, ran 27 pulses and gave a valley of 1.4918 V, a rise of 26.2 mV from pulse 5 to pulse 20, and on-times of 0.597 us to 0.609 us. `valley_bb` at fast_hot has not been run with the new comparator. The valley rows at fast_hot stay in `signoff/pending` until both pass at the step that CI uses.
