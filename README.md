# falbuck

falbuck is a PFM buck-boost regulator macro for SKY130. It holds a 1.5 V rail for the digital core of a body-worn sensor chip at up to 1 mA, from a harvester or cell at 0.5 V to 3.0 V. The controller runs from a 2.5 V to 3.3 V storage rail (VSTOR), draws about 85 nA when the regulator rests (85.2 nA at 3.3 V in the sign-off run below), and uses the kit's 5 V devices (g5v0d10v5) throughout. The inductor, output capacitor and Schottky diodes are outside the macro.

The output is valley-regulated. When the divided output falls to VREF, the feedback comparator raises EN, the control logic sets RUN, and an enable-gated oscillator starts at once with an on-time. Below 2.2 V in, the buck transmission gate and the boost switch conduct together, and the inductor resets through both diodes in the off-time, so it resets at any input. Above 2.2 V in only the buck switch pulses. The burst ends at the first on-time that finishes with EN low. The on-time is the charge time of a gate-oxide capacitor from a current VREF/R up to a tap of the same resistor, so it depends only on R and C. It follows the kit's poly sheet resistance, and it is set by its low corner, where 0.61 us lets the stage carry 1 mA from 0.5 V in. At tt it is 0.75 us, and at the top of the buck-boost range (2.2 V in) the current limit ends the on-times, at 131 to 146 mA.

```
                  VSTOR (2.5 to 3.3 V)
                    |
   +----------------+------------------------------------------------+
   |  reg_core: bias_gen -> vref (4-bit trim, RC filter) --VREF--+   |
   |            fb_divider (0.8) --FB--> fb_comp ----EN----+     |   |
   |                         BIAS_OK ------------------+   |     |   |
   |                                                   v   v     v   |
   |  osc (RUN-gated, t_on = k R C) --PHI--> ctrl_logic (RUN, mode  |
   |    | VREFB, bias                          and limit latches)    |
   |    +--> mode_comp (VIN vs 2.2 V) --BUCK-->    |  ON, ONBB        |
   |    +--> ilim (150 mA, sense fingers) --ILIM-->|                 |
   |                                               v                 |
   |                                     drivers -> power_switches   |
   +---------------------------------------------|---------|---------+
  VIN --1R--> VIN pin -- TG buck switch -- LX1 --L 10u-- LX2 -- boost NMOS -- VSS
                                            |             |
                                     D1 (VSS->LX1)   D2 (LX2->VOUT) -- VOUT -- 10 uF, load
```

## Results

The figures below are from one run of `.ci/run` on a clean clone of commit 6203cc1 (2026-12-23), which ran `signoff run` on each configuration, with `bias_gen`, `vref`, `fb_divider` and `fb_comp` simulated as extracted from the drawn core and every other block from its schematic. CI's verdict is the record; every row that failed in this run is on the list in `signoff/pending`. "Worst" is the worst value over the corners and mismatch samples the row runs. `signoff run signoff/reg_core.toml` gave SIGNOFF PASS: zero DRC errors and an LVS match for the four drawn cells.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| `iq_standby` | at most 250 nA | 85.2 nA | tt, 3.3 V, extracted core | met (stretch 120 nA met) |
| `vref_trimmed` | 1.182 to 1.218 V | 1.1868 V | fast_hot, 58 of 60 samples from 1.1868 to 1.2156 V | open: 2 samples gave no value |
| `vref_ripple` | at most 5 mV | 7.25 mV | fast_hot, extracted core | open: the figure drifts with the solver's tolerance |
| `startup` | at most 2 ms | 3.11 ms | tt, extracted core | open: missed at every corner |
| `function_tt` | 1.44 to 1.56 V | no value | tt | open: latch flips in the simulator |
| `valley_buckboost` | 1.44 to 1.56 V | 1.4902 V | fast_hot | open: latch flips in the simulator at tt and slow_cold |
| `valley_buck` | 1.44 to 1.56 V | 1.4912 V | fast_hot | open: as `valley_buckboost` |
| `hysteresis` | 20 to 40 mV | 30.3 to 37.0 mV | extracted core, every corner | met |
| `eff_buck`, `eff_buckboost`, `model_agreement` | | | | open: the cycle model is not built |
| `logic_bench`, `logic_reset`, `flow_*` | | | | open: the configuration register is not built |

The project's own rows:

| Row | Limit | Worst | Status |
|---|---|---|---|
| `output_charge_buckboost`, `output_charge_buck` | at least 0 mV | 2.45 mV, 32.6 mV at fast_hot | open: no value at tt and slow_cold (latch flips) |
| `start_from_empty` | at least 20 mV | 42.9 mV at tt | open: BIAS_OK never rises at slow_cold on the extracted core |
| `logic_sequence` | 0 of 30 checks wrong | 0 | met at every corner |
| `buck_well_tie` | well at most 0.3 V below VINP or LX1 | 0.172 V at slow_cold | met |
| `first_pulse_after_mode_step` | at most 100 mA | 86.3 mA at tt | open: latch flips at slow_cold and fast_hot |
| `first_pulse_after_powerup` | at most 100 mA | no value | open: BIAS_OK never rises at slow_cold on the extracted core, and the tt and fast_hot runs passed 40 minutes |
| `on_time`, `first_on_time` | 0.57 to 0.73 us | 0.592 to 0.963 us over 20 samples at each corner | open: set by the low passives corner, so tt and slow_cold lie above the window, and mirror mismatch in `osc` |
| `off_time` | at least 1.1 us | 1.349 us at fast_hot | met |
| `current_limit_buckboost`, `current_limit_buck` | 112.5 to 187.5 mA | no value | open: the bench does not fit the present switch cell's ports |
| `mode_trip_rising`, `mode_trip_falling` | 2.0 to 2.4 V | 2.160 to 2.295 V, 2.140 to 2.183 V over 60 samples | met |
| `mode_decision_time`, `mode_comp_running_current` | at most 0.2 us, 2 uA | 0.133 us, 1.94 uA | met |
| `comparator_aborted_edges`, `comparator_en_fall` | 0, at most 5 ns | 0, 3.97 ns | met |
| `comparator_offset` | within 7.5 mV at three sigma | -6.62 to +4.08 mV over 59 samples | open: 1 fast_hot sample gave no figure |
| `comparator_en_rise`, `comparator_delay` | at most 5 ns, 35 us | 7.29 ns, 81.5 us | open: extracted comparator |
| `vref_test_reading`, `vref_test_leakage`, `vref_test_shift` | 1 mV, 10 pA, 0.4 mV | 0.58 mV, 0.83 pA, 0.029 mV | met |
| start-up rows (`startup_overshoot`, `start_from_zero_state` and the others) | | | open on the extracted core, met on the schematic |

Outside CI, the row `output_charge_0p5` of `review/crossings.toml` (`make review-charge`, 0.5 V in, 1 mA) gives at least 66.0 uA of net charging current, at ss with low passives, 2.5 V and 0 C, and more at the other seven corners, on the nominal sample only.

The design review, with a line for each finding and its covering run, is in `doc/design_review.rst`, the CPU time of each bench in `benches/README.md`, and the time-step study behind the switching benches in `doc/notes/bench-time-step.md`.

## Getting started

On a machine with the tools below:

    make         # netlists from the xschem sources, then the buck-boost valley at typical
    make test    # unit tests, then the sign-off of every configuration in signoff/ (CI runs this)

`make review` runs the design-review runs recorded in `doc/design_review.rst`, and `make cpu` measures each sign-off bench's CPU time at tt.

Tools the project needs:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`. |
| xschem | netlists the leaf cells |
| ngspice | every simulation, one thread a run |
| Magic, netgen, KLayout | the layout of the regulation core, its DRC, LVS and extraction (through `signoff`) |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the xschem symbols |
| Python 3 with NumPy | trim procedure, command benches and their measurements |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one a file, and `xschem/logic/` with the gates of the control logic |
| `spice/` | `reg_core` and the top level `falbuck`, hand-written above the leaf cells, and the bench models of the external parts |
| `benches/` | plain ngspice decks, and `benches/README.md` with their CPU times |
| `layout/` | `reg_core.tcl`, the Magic script that draws the regulation core (`make layout`) |
| `review/` | configurations of the review runs outside CI: the time-step comparison and the crossings |
| `falbuck/` | production trim (`trim.py`), command benches (`benches.py`), ngspice runner and waveform measurements |
| `signoff/` | the locked limits, the sign-off configuration and the list of open items (`pending`) |
| `doc/` | design review, trim procedure and the notes on design failures |
| `tests/` | unit tests of the Python code, the measurement errors they must catch (`tests/mutations/`) and the planted design faults (`tests/faults/`) |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VIN | power in | 0.5 to 3.0 V, never above VSTOR | harvester or cell, behind its source resistance |
| LX1 | power | -0.4 V to VIN | buck switch to the inductor and D1 |
| LX2 | power | 0 to VOUT + 0.4 V | boost switch to the inductor and D2 |
| VOUT | in | 1.44 to 1.56 V | output sense, through the 0.8 divider |
| VSTOR | supply | 2.5 to 3.3 V | controller and drivers |
| VSS | ground | | one ground |
| TRIM[3:0] | in, VSTOR levels | | trim code, 1000 at reset |
| TEST_EN | in, VSTOR level | | connects VREF to VREF_TEST for the production trim; low in use |
| VREF_TEST | analog out | | VREF for the tester, read with a meter of at least 100 Gohm in parallel with at most 10 pF (within 1 mV); at most 10 pA into VREF while TEST_EN is low |

## External parts

Every bench uses the models in `spice/external_parts.spice`.

| Part | Model |
|---|---|
| Source | 1 ohm in series with VIN |
| Inductor | 10 uH with 0.3 ohm series resistance (Q of 20 at 100 kHz), and 20 kohm across it for the core loss at the 13 MHz ringing of the switch nodes (Q near 25 there) |
| Output capacitor | 10 uF with 20 mohm ESR |
| D1, D2 | Schottky diode: IS 1.1 uA, N 1.0, RS 0.05 ohm, so 0.30 V at 100 mA and 27 C; EG 0.55 eV and XTI 2, so the reverse leakage (IS) grows about 19 times by 70 C; CJO 20 pF, VJ 0.4 V, M 0.5; BV 20 V |

## Trim

Production trim turns one VREF reading at 27 C, taken at code 1000, into a code, and rejects a part whose code would fall outside 0000 to 1111. The procedure is in `doc/trim.md`, and `python3 -m falbuck.trim 1.1952` prints the code. Every trimmed bench calls this same procedure.
