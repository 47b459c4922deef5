# Mode latch: when it is written

## Design

The mode latch holds MODE (high is buck). BIAS_OK low forces it to buck, which is harmless at any input because the inductor then carries no current below VOUT. While a burst runs it copies BUCK in two windows:

| Window | Condition |
|---|---|
| first on-time of a burst | RUND high, PHI high, STARTED low |
| every off-time | RUND high, PHID low |

RUND is RUN delayed on its rise by an RC of five high_po units (the mode comparator's unit) and a MIM capacitor of about 230 fF. It falls two gates after RUN, because RUN also enters its last NAND. STARTED is set by the first off-time after RUND and cleared with RUN. Outside the two windows, and while RUN is low, the latch keeps its value.

| Corner | RUND after RUN | RUN clear after PHI falls |
|---|---|---|
| tt | 0.20 us | 2.2 ns |
| slow_cold | 0.24 us | 2.9 ns |
| fast_hot | 0.16 us | 1.9 ns |

The oscillator starts with an on-time as soon as RUN rises, so RUND puts the sample about 0.2 us into the first pulse. The mode comparator decides within 0.15 us of RUN at slow_cold (0.12 us at fast_hot), and its trip read 0.2 us after RUN stays inside the trip rows. We first set RUND to 0.30 us at tt, as the control rules of the architecture have it, but the first pulse after a step from 2.10 V to 2.60 V in then peaked at 96.6 mA at tt, and at 0.29 us of RUND it peaked at 96.1 mA at slow_cold, against the 100 mA row. The current goes on rising in buck after the sample, at about 0.06 A/us, so each 0.1 us of stale buck-boost costs some 19 mA. The short gap between RUN and the first PHI edge, which the first cut wrote by mistake, is covered by RUND too.

## Burst ends

The first cut enabled the latch with STARTED and PHI low, so at the end of a burst the window opened on the same PHI fall that clears RUN. The mode comparator pulls BUCK low as RUN falls, and the latch kept its mode only because STARTED fell about 0.5 ns before BUCKB rose.

Now the off-time window waits for PHID, which falls some 30 ns to 64 ns after PHI, while RUND is low within 2 ns to 3.5 ns. The first-on-time window closes on PHIS, one inverter after PHI, and BUCKB reaches the latch some six gates later. `logic_block_sequence` covers both ends: a burst whose last off-time would read a changed BUCK, and a one-pulse burst whose BUCK falls 4 ns after PHI, as the comparator's output does.

## First pulses

`mode_step` starts a burst at 2.60 V in with the latch in buck-boost, as a burst at 2.10 V in leaves it, and `powerup_peak` powers the macro up at 2.5 V in with the output below its lower trip. Both run at a 2 ns step while EN or RUN is high.

| Corner | After the step: buck-boost time | After the step: peak | After power-up: peak |
|---|---|---|---|
| tt | 0.195 us | 80.6 mA | 55.3 mA |
| slow_cold | 0.242 us | 89.4 mA | 56.3 mA |
| fast_hot | 0.156 us | 73.7 mA | 57.5 mA |

After power-up the boost gate stays low through the whole first pulse at every corner, because the latch starts in buck and the comparator confirms it.
