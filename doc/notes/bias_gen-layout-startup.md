# bias_gen: start-up slower with the core extracted

On the schematics the core starts well inside its rows at tt: VREF settles 1.16 ms after the VSTOR ramp with no overshoot, RUN stays at 0.36 V, and a start from the zero-current state settles in 6.7 ms with BIAS_OK at 2.8 ms. With the four cells extracted from the committed layout, the same benches give a settling time of 3.11 ms (row `startup`, at most 2 ms), an overshoot of 20.6 mV (row `startup_overshoot`, at most 12 mV), RUN at 0.35 V, and from the zero-current state 35.4 ms with BIAS_OK at 34.3 ms and 26.4 mV of overshoot (row `start_from_zero_state_overshoot`, at most 12 mV). `vref_block_overshoot` printed no overshoot figure, because its checks did not pass within its window.

The start-up and flag nodes run on sub-nanoamp currents, and the layout loads them heavily. Extracted wiring capacitance, including the n-well of every device in the L stack, which sits on K1:

| Net | Extracted (fF) | Main part |
|---|---|---|
| K1 | 929 | 374 to VSS (L-stack wells), 306 to VS |
| B | 429 | gate of the 14-device L stack |
| Q | 298 | tracks in two channels joined by a spine |
| X | 198 | tracks in two channels, against CST of about 12 fF |

A trial placement that kept the start-up circuit and the flag in one channel cut X to 63 fF and Q to 64 fF, and the settling time to 2.77 ms, but RUN then rose to 2.9 V during power-up (row `startup_run_hold`), so the flag depends on the capacitance at Q. That placement was not kept. The circuit needs capacitors of its own on these nodes that swamp the wiring (as CST does for X), and its wells and long gates counted, before the layout can be tuned. Slow_cold and fast_hot were not run on the extracted core.

Runs: `signoff sim signoff/falbuck.toml startup vref_block_dcstart vref_block_overshoot --corner tt`, with and without `--schematic`.
