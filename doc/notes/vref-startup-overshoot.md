# vref: overshoot after a VSTOR ramp

## What failed

When VSTOR ramped from 0 to 2.9 V in 100 us (tt), VREF peaked at 2.32 V, 1.12 V above its final value, and was still 43 mV high at 1 ms. BIAS_OK rose at 0.19 ms, inside the overshoot. The same happened at slow_cold (0.71 V) and fast_hot (1.38 V), on a 1 ms ramp at tt (39 mV) and slow_cold (50 mV) (`vref_block_overshoot`), and in a start from the zero-current state with VSTOR steady at fast_hot (0.61 V, `vref_block_dcstart`, which now prints the peak).

## Cause

The start-up pulled the wrong node first. While X was high, MNS sank up to 90 nA from PG, but NG, which carries about 1.8 pF of MN1 and MN2 gate, was charged only by the MPA mirror. At 100 us the diode stack on PG carried 33 nA while the MN2 branch carried nothing, and MND could release X only once NG reached its threshold, at about 125 us. By then the core ran at 46 nA, nine times its final current, and IPTAT was four times that.

The core then recovers slowly, and this part is inherent. The restoring current on PG is the diode current less the MN2 branch current. At 200 us these were 15.4 nA and 8.3 nA while PG rose at 2.4 mV/us, so PG holds about 3 pF. Near the operating point the stack gives about 24 nS (strong inversion, 0.48 V of overdrive, chosen for matching), and the loop gain of 0.42 leaves 58 % of it, so the time constant is about 210 us. Faster recovery would cost mirror matching, so we keep the core from passing its operating point instead.

A follower that lifted NG from X, with nothing else changed, cut the peak from 1118 mV to 14 mV (tt, 100 us ramp). That confirmed the lag of NG behind PG as the cause.

## Fix

NG is now lifted together with PG, and only to a level just below its final value.

| Device | Size | Role |
|---|---|---|
| CSTN | MIM 2x2 | couples node XN to a fast VSTOR ramp, and XN has no DC path |
| MNG | W=0.42 L=1 | follower from VS, lifts NG while XN is high |
| MNDN on QDN | W=0.42 L=2 on one PNP | a copy of MN1 and Q1 at a tenth of the W/L, pulls XN down while NG is still about 0.13 V below its final value on a 100 us ramp (tt) |
| MNGX | W=2 L=1 | follower from X, lifts NG in a DC start, where XN stays low |
| MND | W=0.42 L=10 (was W=1 L=8) | releases X later, so MNS still pulls PG once NG is lifted early |
| MNS | W=1 L=1 (was W=2) | the same current on a fast ramp, where RSX limits it, but weaker at the low X of a DC start |
| CST | MIM 2.5x2.5 (was 2x2) | restores the coupling of X after MNGX's gate was added |

The set point of MNDN moves with the ramp rate, because XN is lifted only by CSTN. Slower ramps leave NG further below its final value, and the core then approaches from below. VREF now rises from below on every ramp, so BIAS_OK always rises with VREF below its final value. None of the new devices carries current once the core runs, and `vref_block_iq` is unchanged.

## Results

Overshoot of VREF above its final value (`vref_block_overshoot`, and `vref_block_dcstart` for the DC start):

| Start | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 us ramp | 0.0 mV | 0.0 mV | 0.0 mV |
| 1 ms ramp | 0.0 mV | 0.0 mV | 0.0 mV |
| 5 ms ramp | 3.9 mV | 0.0 mV | 5.8 mV |
| DC start | 0.0 mV | 0.0 mV | 0.0 mV |

The 5 ms figures are a bump of a few millivolts at the end of the ramp itself, not a start-up overshoot (3.1 mV at tt and 6.0 mV at fast_hot before the change).

The other block figures moved little. VREF reads 1.1992, 1.1997 and 1.1999 V at 0, 27 and 70 C (`vref_block_tc`, tt), 0.3 mV to 0.6 mV below the earlier values. MNGX's source on NG accounts for 0.2 mV at tt, and at fast_hot the narrower MNS also leaks 0.4 mV less into PG. The currents, the trim range and the filter are within 0.1 % of their earlier values, and the ripple disturbance is 0.13 mV at tt (0.14 mV before).

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF within 1 % after a 100 us ramp | `vref_block_startup` | 1.12 ms | 1.23 ms | 1.31 ms |
| VREF within 1 % after a 100 us ramp, whole core | `startup` | 1.13 ms | 1.24 ms | 1.31 ms |
| Error of VREF when BIAS_OK rises, 100 us ramp | `vref_block_overshoot` | -119 mV | -126 mV | -201 mV |
| BIAS_OK threshold, 5 ms ramp | `vref_block_biasok` | 2.16 V | 2.32 V | 2.13 V |
| VREF within 1 % in a start from the zero-current state | `vref_block_dcstart` | 6.7 ms | 105 ms | 0.94 ms |

## Margins

The tightest case is the DC start at fast_hot. In runs of the same deck with 20 % more start-up current (RSX 4200 um) it still shows no overshoot, and with 40 % more (3500 um) it peaks 26 mV high. The ramps keep below 7 mV of overshoot with 40 % more start-up current. Five mismatch draws of `vref_block_overshoot` at tt and at fast_hot, and six of the DC start at fast_hot, show no overshoot on the 100 us and 1 ms ramps or in the DC start, and at most 5.9 mV on the 5 ms ramp.

Ramps faster than the specified 100 us release X earlier, so the core then starts from a lower current. A 30 us ramp shows no overshoot at any corner, but VREF takes 2.1 ms (tt) and more than 3 ms (slow_cold) to settle, and a 10 us ramp at tt more than 3 ms.
