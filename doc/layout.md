# Regulation core layout

`reg_core` is drawn by one Magic script, `layout/reg_core.tcl`, which places devices from the PDK's own generators and wires them with straight metal. `make layout` runs it in batch and writes `build/layout/reg_core.gds`, which holds the four cells and their assembly, plus a `.mag` for every cell. `signoff/reg_core.toml` checks the four cells (DRC, LVS, extraction and one block row each), and `signoff/falbuck.toml` simulates them as extracted from that GDS. `doc/layout_png.py` draws `doc/reg_core_layout.png` from the built GDS.

![reg_core](reg_core_layout.png)

## Wiring scheme

Each cell is one or more rows of devices, and every row has a wiring channel above it. A net owns one metal3 track in the channel, and every device terminal rises to that track on its own metal2 strap. Straps never share a column and tracks never share a row, so a net can only touch another one if a strap lands on the wrong track, which LVS catches at once. MIM caps reach the channel on metal4. When a net appears in more than one channel (bias_gen has four), a metal4 spine at the cell's left edge joins its tracks.

A track covers only the span of its own pins, unless it carries a port or must reach a spine. This keeps the number of strap crossings, and so the extracted coupling capacitors, low enough for the benches to run in time.

In `reg_core` the four cells are stacked with their left edges aligned. Each port track is carried left on metal3 to a metal4 trunk for its net, and the trunks of VREF and FB sit between VSS trunks.

## Matching and shielding

| Block | Arrangement |
|---|---|
| bias_gen | Q1 in the centre of the 24 units of Q2, in a 7 x 7 array whose outer ring is dummies. The five PG current-source stacks are interleaved stage by stage over two rows. R1 uses the same 125 um serpentine segments as R2 in vref |
| vref | R2, R3 and the filter resistor are 2000 um serpentines, the trim resistors 2, 4, 8 and 16 segments, with dummies at the ends of each group. The MIMs sit over the resistors. Q1 is the centre of a 3 x 3 PNP array with eight dummies |
| fb_divider | five resistors of six serpentines each, interleaved R1 to R5, with dummies at both ends |
| fb_comp | input pair as ABBAABBAAB between dummies, load mirror split as 1 2 2 1, ICOMP mirror and hysteresis source in one row, VSS guard ring around the cell |

FB and VREF run on tracks between VSS shields, away from VSTOR, and in fb_comp the EN track lies above the last shield, so no FB or VREF strap crosses it.

## Results

With the layout as committed, `signoff run signoff/reg_core.toml` passes: no DRC error in any cell, LVS matches, and the block rows hold.

| Cell | Devices matched | Area (um2) | Wiring (fF) |
|---|---|---|---|
| bias_gen | 195 | 503,280 | 10,991 |
| vref | 76 | 126,400 | 2,353 |
| fb_divider | 7 | 20,073 | 579 |
| fb_comp | 30 | 22,794 | 970 |

The assembled `reg_core` (308 devices) also passes DRC and LVS against `spice/reg_core.spice`, but no configuration checks it, because a listed parent would hide its children's layouts.

## Known limits

The layout is a first cut and is large, about 1.0 mm2, because every net has its own track. bias_gen alone is 1.6 mm wide. Two blocks are slower once extracted. The comparator's EN delay on the slow ramp grew from 21 us on the schematics to 77 us at tt, and the core's start-up from 1.2 ms to 3.1 ms, which misses the start-up row (see the notes on the comparator delay and on the bias start-up). Slow_cold and fast_hot have not been run on the extracted core, and antenna rules are not checked.
