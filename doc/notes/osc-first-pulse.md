# osc: short first on-time

## What failed

With a ten-fold start-up boost, the first on-time after RUN came out shorter than the later ones in `osc_block_timing`, by 33 ns at tt, 17 ns at slow_cold and 34 ns at fast_hot. At fast_hot the first pulse was 0.553 us, under the 0.57 us bound.

## Cause

The ramp current is a copy of MP0, so any extra current MP0 gives at start-up lands on the on-time capacitor too. When G fell, the Miller capacitor pulled VREFB down to about -0.5 V. MP0 then had to charge VREFB, its load and the Miller capacitor from there, and the boost drove VREFB up to 1.5 V before the amplifier recovered. The copy delivered that surplus charge to RAMP1.

## Fix

CCZ, the VREFB side of the Miller capacitor, is held at VSTOR while RUN is low (MCZP) and is connected back through RZ only when RUN rises (MCZN). Its stored charge pulls G down and lifts VREFB to about 0.8 V at once, and this charge never passes through MP0. The boost was cut from ten to two times the bias current. The first and later on-times now differ by at most 0.012 us (slow_cold), and every first pulse lies between 0.599 us and 0.697 us.
