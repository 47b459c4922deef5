# osc: on-time and VREFB spread under mismatch

## What failed

Six mismatch samples of `osc_block_timing` at tt gave on-times from 0.608 us to 0.685 us (sigma 31 ns, 4.8 %) and VREFB errors from -28 mV to +1.7 mV (sigma 11.7 mV). The corner window for the on-time leaves about 3 % at each end, and one sample already misses the 2 % (24 mV) VREFB bound.

The rows `on_time` and `first_on_time` now take 20 mismatch samples at each corner on the short deck `osc_block_ontime`. The spread is wider than the six samples showed, and both rows fail at every corner:

| Corner | first_on_us | on_us | Note |
|---|---|---|---|
| tt | 0.579 to 0.782 (sigma 54 ns) | 0.567 to 0.765 (sigma 54 ns, 8.2 %) | |
| slow_cold | | | sample 6 has no fifth on-time inside the 12 us window |
| fast_hot | 0.543 to 0.716 (sigma 47 ns) | 0.525 to 0.694 (sigma 46 ns) | |

The nominal on-times are 0.652, 0.694 and 0.597 us at tt, slow_cold and fast_hot, so the window holds every sample only if the spread comes down to about 1.5 % sigma.

## Cause

The kit's 5 V PMOS threshold mismatch is 12 mV um. We measured the terms one at a time.

The mirror ratio is the largest. With RAMP1 held at 0.6 V, the ratio of the MPR current to the string current spreads by 6.5 % sigma over 30 seeds at tt (operating point only). MPR is a single 1/2 unit in moderate inversion against the four units of MP0, and it carries most of that variance.

The comparator delay is the second. In a nominal run at tt the ramp crosses the threshold 530 ns into the on-time and PHI falls 122 ns later, so nearly a fifth of the on-time is the delay of comparator 1. Its tail is a 0.42/2 copy of PB, and PB is itself a copy of NT through a 0.42/3.5 device, so the delay moves with the mismatch of four small transistors in weak inversion. The 2/1 input pair and the 1/1 NMOS mirror add their offset on top.

The VREFB error comes from the 2/1 NMOS input pair and the 2/2 load mirror. It does not reach the on-time directly, because VTH and the string current both scale with VREFB (in nominal runs with VREF at 1.18 V and 1.22 V the on-times were 1.6 ns apart). The input pair is small on purpose, because its gate charge sets the VREF kick (0.22 mV against 0.5 mV).

## Attempts

The transient figures below come from the decks of `osc_block_ontime` and `osc_block_timing`, unchanged, with the corner headers that `signoff sim` writes. Mismatch runs use seeds 1 to 10. The ratio figures come from an operating point at tt with MPR's drain held at 0.6 V and seeds 1 to 30.

1. A 2/8 load mirror in the amplifier, against the VREFB error. The VREFB error at 100 ns became 44 mV at tt, and it was dropped.

2. MP0, MPR, MPM and MPI lengthened from L=2 to L=8 at the same width, which should cut the mirror's share by about four. The fourfold gate capacitance on G broke the start-up: VREFB was 0.56 V off 100 ns after RUN at tt and 0.99 V at slow_cold, and the first on-times fell to 0.644, 0.732 and 0.499 us at tt, slow_cold and fast_hot.

3. Unit shapes for the mirror. Only MP0 and MPR enter the ratio, so only they were reshaped for the operating points, while the source resistors were placed on every device on G.

   | MP0 and MPR | Ratio sigma | Gate area of a unit |
   |---|---|---|
   | 1/2 (now) | 6.5 % | 2 um2 |
   | 0.5/4 | 3.1 % | 2 um2 |
   | 0.42/6 | 2.0 % | 2.5 um2 |
   | 0.5/8 | 1.5 % | 4 um2 |
   | 1/8 | 1.5 % | 8 um2 |
   | 1/2 with 150 kohm in each source | 3.6 % | 2 um2 |
   | 1/2 with 300 kohm in each source | 2.5 % | 2 um2 |

   The 0.5/8 unit gives the same matching as 1/8 at half the area, so we carried it on, with MPM and MPI in the same unit and MPT at 0.5/16 so that IBM, IBI and the tail keep their currents. With that mirror alone ten samples at tt gave on-times of 0.640 to 0.702 us (sigma 3.2 %), the comparator delay became the larger term, and the first on-time was 50 ns longer than the rest in the nominal run.

4. The 0.5/8 mirror with comparator 1 fed from the mirror line (MCT1 0.5/8 on G, about 0.5 uA), a 8/2 input pair, a 4/4 NMOS mirror and CC enlarged to 8.5 x 8.5. The delay fell to about 60 ns and the running on-time stayed inside 0.57 to 0.73 us in ten samples at each corner:

   | Corner | on_us (10 samples) | first_on_us (10 samples) |
   |---|---|---|
   | tt | 0.626 to 0.654, sigma 1.6 % | 0.609 to 0.648, sigma 2.4 % |
   | slow_cold | 0.666 to 0.697, sigma 1.7 % | 0.483 to 0.622, sigma 8.7 % |
   | fast_hot | 0.573 to 0.597, sigma 1.5 % | 0.570 to 0.604, sigma 2.1 % |

   The start-up did not survive it. In `osc_block_timing` (nominal) VREFB was 308, 638 and 196 mV off from 100 ns after RUN at tt, slow_cold and fast_hot, the first on-time at slow_cold was 0.575 us against 0.682 us later, and the running current at fast_hot was 5.18 uA, over the 5 uA share. With CC back at 5 x 5 and about 0.25 uA of tail (MCT1 0.5/16) the current was 4.87 uA at fast_hot, but VREFB was 640, 926 and 310 mV off. A 4/2 pair with a 2/2 mirror and the 0.25 uA tail gave 1.95 % sigma at tt.

5. The 0.5/4 mirror, which keeps the gate area on G as it is, with MPT 0.5/8, MCT1 four times its width on PB, the 8/2 pair and the 4/4 mirror. VREFB was still 138, 231 and 59 mV off at 100 ns, and the on-times grew to 0.771, 0.787 and 0.725 us because the larger pair slowed the comparator more than the fourfold tail sped it up.

6. Start-up aids with the 0.5/8 mirror alone, in nominal runs at tt and slow_cold:

   | Change | VREFB off at 100 ns, tt | slow_cold |
   |---|---|---|
   | none | 506 mV | 862 mV |
   | CC 7 x 7 | 223 mV | |
   | CC 10 x 10 | 332 mV | |
   | a MIM capacitor from G to RUNB, 4 x 4 or 6 x 6 | 226 to 246 mV | 321 to 603 mV |
   | a 4/8 diode-connected PMOS switched onto G by an NMOS on BST, with a 5/1 sink on NB | 133 mV | 540 mV |
   | the same with a 2.5/1 or 1.5/1 sink | no figures | no figures |

   With the 2.5/1 sink the replica held G at 1.25 V, close to its final 1.21 V, but VREFB had only reached 1.02 V 200 ns after RUN and Y never rose fully, so the bench saw no regular pulses.

## Why the start-up breaks

In the present cell G settles at 1.74 V at tt, and the charge stored on CCZ takes it to about 1.62 V within 10 ns of RUN, just below its final level. With the 0.5/8 units G settles at 1.21 V, but the same kick takes it only to 1.97 V. While the tail then slews G down, the Miller capacitor drags VREFB back from 0.89 V to 0.49 V (50 ns after RUN). Y rises only once VREFB passes VREF, by which time G has undershot to 0.96 V, so VREFB overshoots to 1.43 V at 200 ns. A larger CC deepens the kick but also loads VREFB through RZ. With CC 10 x 10, G reaches its final level 50 ns after RUN while VREFB is still at 0.89 V. The final level of G also moves with the corner and VSTOR, so a fixed capacitive kick from G to RUNB did no better.

## Result

Not fixed in this cut, and the cell is unchanged. The running on-time can be held to about 1.6 % sigma (attempt 4), but only with a mirror line whose start-up has not been made to work.

## Next step

The present kick gives the short mirror two things at once: G lands just below its final level within 10 ns, and VREFB is lifted by charge rather than through MP0. A start-up for the 0.5/8 mirror needs both. Holding G with a switched replica does the first but not the second (attempt 6), so it has to be combined with a charge kick on VREFB that does not pass through CC. Halving the string current (eight string units) would halve MP0 and the gate load on G, and it saves 1 uA toward the comparator tail. Comparator 1 needs a tail of 0.25 to 0.5 uA from the mirror line, which fits the budget at fast_hot only with that saving or with its tail switched off outside the on-time.
