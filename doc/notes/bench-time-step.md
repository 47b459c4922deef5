# Time step of the switching benches

## What failed

ngspice flipped static latches of `ctrl_logic` with their inputs steady, and on-times read about 8 % short, whenever it took steps of tens of nanoseconds through a burst. trtol 3 made the flips rarer but did not stop them, and it did nothing for the on-times. `hyst` once passed at fast_hot only because a 2 us step jumped over the comparator's transition.

## What the benches do now

Each switching bench (`valley_bb`, `valley_buck`, `mode_sweep`, `start_empty`, the regulation and burst-end review runs) adds a bench clock from `falbuck.sim.step_cap`. An XSPICE oscillator reads EN and RUN and, while either is above 0.3 V, drives a resistor of its own with edges that force a time point at least every 20 ns (`STEP_NS` in `falbuck/benches.py`). Between bursts the step is capped at 100 ns by the transient's own limit (`QUIET_STEP_NS`). With a 1 us limit there, `mode_sweep` flipped the mode latch after a 0.78 us step at the point where EN first began to move.

Every switching bench also fails on a latch change that no input explains (`falbuck.benches.check_latches`), so a flip can no longer pass as a result.

The valley benches and the charge bench of the crossings configuration cap the step at 5 ns inside a burst (`BURST_STEP_NS`). Once the on-time grew to 0.68 us at fast_hot, `valley_bb` and `valley_buck` stopped there on a flip of the STARTED and mode latches late in the first on-time, in a 2.2 ns step after steps of 7.7 ns, and a 0.5 V burst of the charge bench set the limit latch at 20 ns with ILIM steady. At 5 ns both valley runs at fast_hot passed with the valleys of the 20 ns runs before the change (1.4902 and 1.4912 V), in about 610 s where the 20 ns run had reached its flip at 430 s. The charge bench also caps the step at 20 ns from the start, runs Gear, and holds the output at 1.58 V through the operating point. At ss_low_rc its 5 ns figure (+66.0 uA) agrees with a 2 ns run (+64.9 uA, `charge_0p5_step2`), with on-times equal to 0.01 ns.

## Comparison at tt

Both valley benches were run at tt with the cap at 2, 20, 50 and 100 ns and with no cap inside the bursts (`make review-time-step`, configuration `review/time_step.toml`, one run each, on the schematic circuits of commit 5816d09, before the new comparator, control logic and layout were merged). The 2 ns run is the reference. The time points saved by these runs show the cap at work: the longest step while EN or RUN was above 0.3 V was 2.11 ns in both 2 ns runs and 20.7 ns in both 20 ns runs. CPU is user seconds of the whole command, trim run included, with five runs sharing the machine.

| Cap (ns) | `valley_bb` on-time (us) | valley (V) | rise (mV) | CPU (s) | `valley_buck` on-time (us) | valley (V) | rise (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 2 | 0.65160 to 0.65685 | 1.4959 | 1.929 | 676 | 0.65159 to 0.65700 | 1.4966 | 27.78 | 591 |
| 20 | 0.65138 to 0.65651 | 1.4959 | 1.930 | 240 | 0.65140 to 0.65690 | 1.4966 | 27.80 | 252 |
| 50 | 0.65111 to 0.65630 | 1.4959 | 1.931 | 235 | 0.60720 to 0.65661 | 1.4966 | 27.78 | 224 |
| 100 | limit latch flipped at 847.725 us | | | 229 | 0.64730 to 0.65625 | 1.4966 | 27.68 | 228 |
| none | mode latch flipped at 834.047 us | | | 120 | RUN latch flipped at 880.797 us | | | 105 |

At 20 ns every on-time lies within 0.04 % of the 2 ns run, the valleys agree to 0.1 mV and the rise per burst to 0.02 mV. At 50 ns one buck on-time came out 6.8 % short, and at 100 ns the buck-boost run flipped the limit latch. The cap is therefore 20 ns, at about 40 % of the CPU of a 2 ns cap.

## Flips that remain

A cap does not remove every flip. In `mode_sweep` at tt the limit latch was set in one step of about 1.2 ns, with ILIM and LSETB steady at both ends of the step, while the inductor current stood at 148 mA and the limit comparator's second stage (TBB) was crossing half the supply. That set is a true current-limit trip that the solver took in one step, so the latch check counts TBB and TBK past half as a cause for the limit latch. A flip of the mode latch at 33 mA in a `start_empty` run at fast_hot, with a 0 V source added in series with the inductor to sense its current, has no such cause and still fails that run.

With the new comparator and the core extracted, the flips moved to the moment the comparator's Schmitt trigger snaps, a few tens of nanoseconds before EN crosses half: `valley_bb` and `valley_buck` at tt and slow_cold stop there, in steps of 7 to 30 ns taken with EN still low. Two wider caps were tried. Holding 20 ns while OUT2 of `fb_comp` was above 0.3 V kept the cap on through most of each gap and a `valley_bb` run passed 25 minutes. Holding it while OUT2 was above 1.5 V was tried on `valley_bb` at tt and slow_cold. Those runs were stopped unfinished after 1,090 s of CPU each, well past the 450 s or so at which the same runs without it had stopped on the flip, so whether they would have passed is not known. Neither cap is in the benches.

