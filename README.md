# falbuck

falbuck is a PFM buck-boost regulator macro for SKY130. It holds a 1.5 V rail for the digital core of a body-worn sensor chip at up to 1 mA, from a harvester or cell at 0.5 V to 3.0 V. The controller runs from a 2.5 V to 3.3 V storage rail (VSTOR), draws about 80 nA when the regulator rests (81.5 nA at 3.3 V in the sign-off run below), and uses the kit's 5 V devices (g5v0d10v5) throughout. The inductor, output capacitor and Schottky diodes are outside the macro.

The output is valley-regulated. When the divided output falls to VREF, the feedback comparator raises EN, the control logic sets RUN, and an enable-gated oscillator starts at once with an on-time. Below 2.2 V in, the buck transmission gate and the boost switch conduct together, and the inductor resets through both diodes in the off-time, so it resets at any input. Above 2.2 V in only the buck switch pulses. The burst ends at the first on-time that finishes with EN low. The on-time is the charge time of a gate-oxide capacitor from a current VREF/R up to a tap of the same resistor, so it depends only on R and C.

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

The figures below are from the sign-off run in CI on commit 7b2f298 (2026-12-22), on the schematic netlists with no layout extracted. Its verdict was SIGNOFF OPEN: every row that failed is on the list in `signoff/pending`. "Worst" is the worst value over the corners and mismatch samples the row runs.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| `iq_standby` | at most 250 nA | 81.5 nA | tt, 3.3 V | met (stretch 120 nA met) |
| `vref_trimmed` | 1.182 to 1.218 V | 1.1912 V | slow_cold, 60 samples from 1.1912 to 1.2028 V | met |
| `vref_ripple` | at most 5 mV | 0.48 mV | fast_hot | met |
| `startup` | at most 2 ms | 1.31 ms | fast_hot | met |
| `function_tt` | 1.44 to 1.56 V | 1.4951 V | tt, three bursts at 2.10, 2.60 and 2.10 V in | met |
| `valley_buckboost` | 1.44 to 1.56 V | 1.4928 V | slow_cold | open: no value at fast_hot |
| `valley_buck` | 1.44 to 1.56 V | 1.4937 V | slow_cold | open: no value at fast_hot |
| `hysteresis` | 20 to 40 mV | 25.1 mV | slow_cold | met |
| `eff_buck`, `eff_buckboost`, `model_agreement` | | | | open: the cycle model is not built |
| `logic_bench`, `logic_reset`, `flow_*` | | | | open: the configuration register is not built |

The project's own rows:

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| `output_charge_buckboost`, `output_charge_buck` | rise from pulse 5 to 20 at least 0 | 1.47 mV, 25.3 mV | tt | open: no value at fast_hot |
| `start_from_empty` | VOUT rise at least 20 mV | 33.0 mV | slow_cold | met |
| `logic_sequence` | 0 errors | 0 | every corner | met |
| `on_time`, `first_on_time` | 0.57 to 0.73 us | 0.597 us, 0.707 us | fast_hot, slow_cold | met |
| `off_time` | at least 1.1 us | 1.207 us | fast_hot | met |
| `current_limit_buckboost`, `current_limit_buck` | 112.5 to 187.5 mA | 141.2 mA, 165.3 mA | slow_cold, fast_hot | met |
| `mode_trip_rising`, `mode_trip_falling` | 2.0 to 2.4 V | 2.280 V, 2.163 V | slow_cold, fast_hot | met |
| `start_from_zero_state` | at most 150 ms | 105 ms | slow_cold | met |
| `startup_overshoot`, `startup_overshoot_1ms`, `startup_overshoot_5ms`, `start_from_zero_state_overshoot` | at most 12 mV | 0.001, 0, 5.8, 0.0003 mV | | met |
| `startup_run_hold` | RUN at most 0.5 V | 0.485 V | slow_cold | met |

At fast_hot the feedback comparator's output EN never reaches half of VSTOR once the first pulse has started, so the valley benches find no burst. The output stays inside its limits there (1.488 V in buck-boost, at least 1.491 V in buck), but EN is not a clean logic level (`doc/notes/fb_comp-en-swing-hot.md`). The design review runs and their results are in `doc/design_review.rst`, and the CPU time of each bench in `benches/README.md`.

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
