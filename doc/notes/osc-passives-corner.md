# osc: on-time too short at the low passives corner for 1 mA from 0.5 V

## What failed

At 0.5 V in with the 1 mA load, ss transistors, VSTOR 2.5 V, 0 C and the kit's low resistor and capacitor corner, a burst never ended: the stage delivered about 0.90 mA and the output lost charge while the burst ran. The on-time was 0.52 us there, against 0.65 us at tt.

## Cause

The on-time is the charge time of a gate-oxide capacitor from VREFB/R to a tap of the same high_po string, so it follows R alone. The gate oxide does not move with the kit's capacitor corner. R carries the sheet resistance corner (325 ohm/sq, 48 ohm low and 45 ohm high), the poly width bias of the transistor corner (11 nm, about 3 % on the 0.35 um units), a temperature coefficient of +510 ppm/K, and the on-time adds about 3 % from 2.5 V to 3.3 V on VSTOR. These all point the same way at the low passives crossing:

| Corner | On-time before (us) | After (us) |
|---|---|---|
| tt, 2.9 V, 27 C | 0.652 | 0.751 |
| slow_cold (ss, high R, 2.5 V, 0 C) | 0.694 | 0.814 |
| fast_hot (ff, low R, 3.3 V, 70 C) | 0.598 | 0.676 |
| ss, 2.5 V, 0 C | 0.612 | 0.716 |
| ff, 2.5 V, 70 C | 0.676 | 0.766 |
| ff, low R, 2.5 V, 70 C | 0.578 | 0.654 |
| ss, low R, 2.5 V, 0 C | 0.523 | 0.612 |
| ff, high R, 3.3 V, 70 C | 0.793 | 0.898 |

(`osc_block_ontime` on the schematic, `signoff sim review/crossings.toml osc_block_ontime` at each corner.)

In buck-boost each pulse stores L Ipk²/2 with Ipk close to VIN ton/L, and the period is three on-times, so the power that the stage can deliver at a given input grows with the on-time. At 0.5 V in it needs about 0.585 us at ss and 0 C, where the Schottky drops are highest, to carry 1 mA.

No kit device cancels the sheet resistance term. Every resistor moves with the same corner and the MIM capacitor moves the same way, and a MOS current or delay in its place would trade the 1.34 to 1 of the sheet corner for a wider process and temperature spread. The on-time therefore has to be set by its low corner.

## Fix

The four string units are now 0.69 um wide at the same resistance (L = 284 um), which halves the width-bias term, and the timing capacitors MC1, MC2 and MC3 are 1.17 times wider, so the period stays three on-times. The row `output_charge_0p5` of `review/crossings.toml` (bench `charge_0p5`, `make review-charge`) holds the case: at 0.5 V in under 1 mA it fits the slope of the output before each on-time of a burst. On the cell before this change (commit bc2950c) the same bench, with a 40-pulse window, gave -84.8 uA at ss_low_rc and an on-time of 0.523 us. Now it gives:

| Corner | On-time (us) | Net current into the output (uA) |
|---|---|---|
| tt | 0.751 | 319.0 |
| slow_cold | 0.813 | 358.2 |
| fast_hot | 0.675 | 248.7 |
| ss, 2.5 V, 0 C | 0.717 | 222.9 |
| ff, 2.5 V, 70 C | 0.765 | 362.7 |
| ff, low R, 2.5 V, 70 C | 0.654 | 194.9 |
| ss, low R, 2.5 V, 0 C | 0.612 | 66.0 |
| ff, high R, 3.3 V, 70 C | 0.897 | 589.9 |

At ss_low_rc the same run with the burst step capped at 2 ns (`charge_0p5_step2`) gives +64.9 uA and the same on-time, against +66.0 uA at the bench's 5 ns. These are nominal samples. The on-time spreads 8 % sigma under mismatch (`on_time`), and a sample 8 % short at ss_low_rc would again fall short of the load, so the case is met at nominal only.

Attempts:

1. 0.69 um units at the same length (`osc_block_ontime` at the eight corners). R fell 6.5 % because the narrow units had lost 7 % of their width to current crowding, and the spread of the on-time over the corners fell from 1.52 to 1.47 to 1.
2. 0.69 um units at the same resistance and capacitors 1.15 times wider: 0.603 us at the low corner, and +36 uA net in a hand-made copy of the burst deck (Gear, 20 ns step, no latch check). The margin was thin.
3. Capacitors 1.17 times wider: the present cell.

## What it costs

The on-time is now 0.75 us at tt and up to 0.90 us at the high passives crossing. The project's `on_time` and `first_on_time` rows keep their 0.57 to 0.73 us window, which the design no longer meets at tt and slow_cold (listed in `signoff/pending`). At 2.2 V in, the top of the buck-boost range, the current limit now ends every on-time of a burst under 1 mA: 22 of 22 at tt (peak 146 mA), 22 of 22 at slow_cold (140 mA) and 25 of 25 at the high passives crossing (131 mA) (`limit_2p2`, `make review-charge`). On the cell before the change it ended none at tt and slow_cold, where the pulses peaked at 132 and 139 mA. The limit is there to end the on-time early, and it trips at 131 to 146 mA at these corners, but near the mode trip it now sets the pulse rather than the oscillator.
