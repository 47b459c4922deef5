# Benches

Plain ngspice decks live here. The command benches (`vref`, `valley_bb`, `valley_buck`, `mode_sweep`, `start_empty` and the review runs) are in `falbuck/benches.py`, and `signoff/falbuck.toml` lists both kinds with their rows. Every run uses trtol 3 (see `doc/notes/ctrl_logic-latch-time-step.md`).

## CPU time

User CPU seconds of one run at tt, measured once with `make cpu` (`signoff sim ... --corner tt --samples 0 -j 1` under `/usr/bin/time`) on 2026-12-22, on this machine with other runs sharing its cores. The command benches include their production trim run.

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

Taking the tt figure for every corner, CI needs about 6200 s of CPU (1.7 hours), spread over the machine's cores. `mode_step` and `powerup_peak` were also timed at slow_cold (128 s and 311 s) and fast_hot (83 s for `mode_step`). At tt no run takes more than 10 minutes; `mode_sweep` is the longest at about 7. The corner runs were not timed one by one, and slow_cold runs take longer than tt.

The review runs are not part of CI. At tt `powerup_latches` took 42 s, `valley_bb_0p5` 393 s and `burst_ends` 476 s. `switch_block_ron` was not timed.
