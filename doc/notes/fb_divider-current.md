# fb_divider: current over its budget at tt

The divider of five 3000 um res_high_po_0p35 units drew 100.48 nA from VOUT at 1.5 V on the schematic at tt, and 101.08 nA once drawn, against the 100 nA it is given in the quiescent budget (`fbdiv_block_ratio`, `iout_na`, row `divider_current` of `signoff/reg_core.toml`). The layout reads a little higher because each 2000 um serpentine extracts at 1997.8 um.

Each unit is now 3120 um (3.1 Mohm). The ratio stays exactly 0.8, since all five units change together, and the FB source resistance rises by 4%. The extracted divider then draws 97.2 nA at tt, 89.4 nA at slow_cold and 107.6 nA at fast_hot, where the low resistor corner applies. The budget is a typical figure, so the row is held at tt.

Run: `signoff sim signoff/reg_core.toml fbdiv_block_ratio --corner tt,slow_cold,fast_hot`.
