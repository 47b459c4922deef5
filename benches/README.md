# Benches

Plain ngspice decks live here. The command benches (`iq`, `hyst`, `psrr`, `startup`, `vref`, `valley_bb`, `valley_buck`, `mode_sweep`, `start_empty`, `mode_step`, `powerup_peak` and the review runs) are in `falbuck/benches.py`, and `signoff/falbuck.toml` lists both kinds with their rows. The switching benches cap their own time step and fail on a latch change that no input explains (`doc/notes/bench-time-step.md`). The configurations in `review/` hold the runs made outside CI. Among them, `review/crossings.toml` has the load run at 0.5 V in (`charge_0p5`, with its row `output_charge_0p5`) and the burst at 2.2 V in that counts the on-times ended by the current limit (`limit_2p2`), both made by `make review-charge`.

## CPU time

The table gives user CPU seconds of one run at tt on the schematic netlists, before the core was extracted, measured once with `make cpu` (`signoff sim ... --corner tt --samples 0 -j 1` under `/usr/bin/time`) on 2026-12-22, on this machine with other runs sharing its cores. The command benches include their production trim run.

| Bench | CPU (s) | Runs in CI |
|---|---|---|
| `iq` | 13.8 | 1 (tt, 3.3 V) |
| `hyst` | 245 | 3 |
| `startup` | 8.3 | 3 |
| `psrr` | 239.6 | 3 |
| `vref` | 6.7 | 60 (20 mismatch samples at each corner) |
| `valley_bb` | 280.2 | 3 |
| `valley_buck` | 255.4 | 3 |
| `mode_sweep` | 414.9 | 1 (tt) |
| `start_empty` | 386.3 | 3 |
| `logic_block_sequence` | 9.5 | 3 |
| `osc_block_timing` | 44.0 | 3 |
| `ilim_block_trip` | 42.0 | 3 |
| `modecomp_block_trips` | 16.0 | 18 (5 mismatch samples at each corner for two rows) |
| `modecomp_block_iq` | 1.1 | 3 |
| `switch_block_well` | 6.5 | 3 |
| `mode_step` | 119.7 | 3 |
| `powerup_peak` | 266.2 | 3 |
| `vref_block_dcstart` | 21.0 | 3 |
| `vref_block_overshoot` | 31.4 | 3 |
| `fbcomp_block_edge` | 47.4 | 63 (20 mismatch samples at each corner) |

Taking the tt figure for every corner, CI would need about 8600 s of CPU on the schematics. The rows `on_time`, `first_on_time` and the current limits now run on the short decks `osc_block_ontime` (about 10 s) and `ilim_block_limit` (about 18 s), 63 runs each.

With the core extracted, every bench that simulates it is slower, and CI no longer fits 30 minutes on 8 cores. In the sign-off run on commit fea0d64 (6 cores, with two other designers' runs on the machine) `iq` took 19 s, `hyst` about 450 s, the valley runs more than 600 s each, and `fbcomp_block_edge` about 110 s a run. `mode_sweep` and `start_empty` at tt passed 25 minutes of wall time, and `powerup_peak` used more than 1,400 s of CPU. These figures were read with `ps` during the run, not with `make cpu`. With the step capped at 5 ns in its bursts, `valley_bb` at fast_hot later took about 610 s of wall time (run folder's file times, four runs on the machine). The list in `signoff/pending` carries this as `ci_time`.

The review runs are not part of CI. At tt `powerup_latches` took 42 s, `valley_bb_0p5` 393 s and `burst_ends` 476 s. `switch_block_ron` was not timed. `charge_0p5` took 1,030 to 1,200 s of wall time a corner, read from the run folders' file times with seven or eight runs on the machine.
