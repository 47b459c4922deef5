# reg_core: run time of the extracted core

The first layout drew every resistor as straight units of 100 um to 125 um, about 1,170 res_high_po instances where the schematics have 77. Each instance is a kit subcircuit with two resistors and two parasitic capacitors, and the long metal3 tracks crossed by every strap added about 8,500 coupling capacitors. On that netlist the `hyst` bench (8 ms at a 50 ns step cap) ran at 6.8 ms of CPU per time point, against 1.6 ms on the schematics, so a tt run would have taken about 18 minutes and was stopped at 10.

Lumping every coupling capacitor to ground gained only a fifth, so the device count was the main cost. The resistors are now the kit's serpentines, one device per schematic resistor of 2000 um (16 segments of 125 um), and a track runs only over its own pins unless a port, a label or a spine needs it at the cell edge. That left about 1,700 capacitors. With the redesigned comparator drawn, `hyst` at tt takes 455 s of CPU with the core extracted and 295 s on the schematics, and `iq` at tt takes 19 s. The extracted `hyst` is within the 10-minute limit by less than a third, and slow_cold runs longer than tt.

Runs: `signoff sim signoff/falbuck.toml hyst --corner tt`, with and without `--schematic`.
