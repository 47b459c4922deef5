# reg_core: shorts found by LVS in the first layout

Two wiring slips in `layout/reg_core.tcl` were caught by `signoff run signoff/reg_core.toml --only drc,lvs` before the layout was used anywhere.

In the first fb_divider, the last unit of a run of series resistors was pinned at the head that was already joined to the unit before it, so three resistor ends met on one net and 62 layout resistors stood against two merged schematic ones. The free end of the last unit is the top for an odd count and the bottom for an even one, and the resistors are now serpentines whose two heads both sit at the bottom, so the question no longer comes up.

In the first bias_gen, the ports IPTAT and ICOMP were shorted to PG. Pins of one net that sit closer than a via2 pitch share a metal2 bar along their track, and the bar was allowed up to 0.8 um. In the PG cascodes (MPTK, MPCK) the two gate contacts are 0.79 um apart with the drain column between them, so the PG bar crossed the drain strap. Bars are now drawn only between neighbouring pins of one net less than 0.48 um apart, which no other net's strap can sit between. The same check then found PNP emitter straps 0.4 um apart bridged in the same way, and the emitter offsets in the PNP array went to 0.5 um.
