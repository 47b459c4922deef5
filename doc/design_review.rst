Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan, and who worked concrete failing cases through it. A second reading of the plan added six cases. Each case is kept here with its fix and the run that covers it. Row results are from the sign-off run in CI on commit 7b2f298 (2026-12-22, schematic netlists). The review runs (``make review``) were made on 2026-12-22 with the same commands as the make targets. "tt" alone means the typical corner of the sign-off configuration (tt, 2.9 V, 27 C).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - One EN signal powered the timer and the limit and reset the oscillator. EN falling 0.2 us into an on-time at 2.1 V in would leave the switch on with nothing to end the pulse, or cut it to a runt.
     - serious
     - A RUN flip-flop in ``ctrl_logic`` is set by EN and cleared only when PHI falls with EN low. RUN powers ``osc``, ``mode_comp`` and ``ilim``. BIAS_OK low holds RUN, the oscillator phase and the limit latch clear.
     - ``make review-burst-ends`` (bench ``burst_ends``, 2.1 V in, 5 mA, tt): fails. In a 500 us run the last on-time of the second burst ended after 0.53 us, 0.79 of the median, inside one 37 ns time step, and RUN cleared at that fall of PHI as designed. Both bursts of the run ended with EN falling in an off-time, so the case itself was not reached. The same run showed ON rising again for 10 ns at the end of a current-limited on-time. Both are open in ``signoff/pending`` (``burst_end_runt``, ``limit_clear_race``). ``make review-powerup`` (bench ``powerup_latches``): met. RUN cleared 7.4 ns after the start, and the switch gates never rose above 0.27 V nor the inductor current above 0.76 mA, both only in the first 20 ns while the forced nodes settle. BIAS_OK rose at 652 us, and switching began after it. ``logic_block_sequence`` at every corner: 0 of 23 checks wrong.
   * - 2
     - A timer charged from the bias generator to a MOS threshold spreads about 3 to 1, so the on-time could fall to 0.32 us and the stage could not carry 1 mA.
     - serious
     - The on-time is the charge of a gate-oxide capacitor from VREF/R to a tap of the same resistor string (``osc``), so only R and C spread.
     - ``osc_block_timing`` at every corner, in CI on commit 6203cc1: on-time 0.751, 0.795 and 0.676 us, first on-time 0.749, 0.810 and 0.684 us, off-time 1.487, 1.622 and 1.349 us at tt, slow_cold and fast_hot (rows ``on_time`` and ``first_on_time`` open, see 26). Load at 0.5 V in: see 26.
   * - 3
     - A precharge to 1.51 V started the valley benches inside the hysteresis window, so a wrong upper trip could pass.
     - serious
     - The benches precharge to 1.58 V, check that EN is low at t = 0 and measure only after EN rises.
     - ``valley_bb`` and ``valley_buck`` (``falbuck.waveform.valley`` and its tests, which include a waveform that starts with EN high).
   * - 4
     - At 1.2 V in and slow_cold the transmission gate had about 33 ohm, because both halves carried body effect.
     - serious
     - The PMOS n-well follows the higher of VINP and LX1 through two small PMOS switches (``power_switches``).
     - ``make review-switch`` (``switch_block_ron``, VSTOR 2.5 V): transmission gate 0.68, 1.39 and 0.78 ohm at 0.6, 1.2 and 2.5 V in at tt, 0.67, 1.97 and 0.77 ohm at slow_cold, 0.71, 1.11 and 0.81 ohm at fast_hot. Boost switch 0.34, 0.33 and 0.37 ohm.
   * - 5
     - The VREF budget missed the drift left by trimming a mismatch error, and four bits around 1000 reach only +7 LSB.
     - serious
     - LSB 0.4 %, codes -8 to +7 LSB, raw spread set by device area, and the trim procedure rejects a part whose code falls outside 0000 to 1111.
     - Row ``vref_trimmed`` (20 mismatch samples at each corner): 1.1978 to 1.2017 V (tt), 1.1912 to 1.1995 V (slow_cold) and 1.1950 to 1.2028 V (fast_hot), codes 3 to 15. Trim tests in ``tests/test_trim.py`` (both clamps, garbled input).
   * - 6
     - ``mode_sweep`` as a slow ramp would have run over 30 minutes.
     - serious
     - VIN steps 2.10, 2.60, 2.10 V between bursts, one burst at each level, and the run stops four pulses into the last burst, past its valley.
     - CPU table in ``benches/README.md``.
   * - 7
     - The comparator never sees a step at FB (0.08 mV/us at 1 mA), so a delay specified on a step says nothing of the undershoot.
     - minor
     - The delay is specified and measured on the 0.08 mV/us ramp.
     - ``hyst`` prints ``delay_us`` at every corner: 26.6, 37.1 and 26.5 us at tt, slow_cold and fast_hot.
   * - 8
     - The TG PMOS is weakest at fast_hot, not slow_cold.
     - minor
     - Switches sized at their weakest corner.
     - ``switch_block_ron`` at the three corners (see 4).
   * - 9
     - A 400 us filter leaves too little of the 2 ms start-up row.
     - minor
     - Filter time constant about 130 us at tt.
     - Row ``startup``: 1.13, 1.24 and 1.31 ms at tt, slow_cold and fast_hot.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - A1
     - Powering up with VOUT at 0 V, EN is high before the hold ends, so a RUN set only by EN rising never sets and the regulator stays off.
     - serious
     - The RUN flip-flop is set by the level of EN (through its asynchronous set) whenever BIAS_OK is true.
     - Row ``start_from_empty`` (bench ``start_empty``, 0.6 V in, 1.5 kohm load, VOUT from 0 V): BIAS_OK at 626, 701 and 676 us, then 31, 29 and 33 pulses in 60 us and VOUT up 35.0, 33.0 and 40.8 mV at tt, slow_cold and fast_hot. ``logic_block_sequence`` raises BIAS_OK with EN already high.
   * - A2
     - The macro has no port through which production can measure VREF, and a plain pad would load the 30 nA reference.
     - serious
     - Not fixed. The benches trim from the internal node, and ``doc/trim.md`` says so.
     - Open, listed in ``signoff/pending`` (``vref_test_port``).
   * - A3
     - The valley rows pass even when the power stage delivers no charge, because 20 pulses take only 4 mV from 10 uF.
     - serious
     - The valley is printed only if VOUT, sampled just before each on-time, rises from pulse 5 to pulse 20 under the 1 mA load. The rise is also a row of its own.
     - Rows ``output_charge_buckboost`` and ``output_charge_buck``; tests of ``falbuck.waveform.valley`` with a stage that delivers nothing and one short of the load.
   * - A4
     - The mode threshold had no tolerance and was checked only at typical. A trip 25 % low at fast_hot would let buck mode run at 1.7 V in and lose regulation.
     - serious
     - ``mode_comp`` takes its threshold from VREFB, the oscillator's buffered copy of VREF, over a matched resistor divider. ``valley_buck`` fails if the boost switch pulses after the first cycle.
     - Rows ``mode_trip_rising`` and ``mode_trip_falling`` at every corner: rising trip 2.241, 2.280 and 2.184 V sampled 0.3 us after RUN, 2.244, 2.247 and 2.244 V under a burst, falling trip 2.164, 2.165 and 2.163 V at tt, slow_cold and fast_hot. Mismatch at every corner is not run yet (listed).
   * - A5
     - A start-up shown only on a fast ramp can rest on capacitive coupling, and a harvester may charge VSTOR over seconds.
     - serious
     - The start-up path of ``bias_gen`` works at DC.
     - Row ``start_from_zero_state`` (``vref_block_dcstart``, VSTOR steady, core forced to its zero-current state): 6.7, 105 and 0.96 ms at tt, slow_cold and fast_hot.
   * - A6
     - A short ripple run lets the filter hide a rectified shift of the core.
     - minor
     - ``psrr`` applies the ripple for 1.6 ms (five time constants at slow_cold) from a settled start and takes the peak over the whole run.
     - Row ``vref_ripple``: 0.43, 0.39 and 0.48 mV at tt, slow_cold and fast_hot (VSTOR 2.9 V).

Findings on the first design
----------------------------

The first design was reviewed against the plan, and the plan was then read once more with the fixes. Row results in this table are from the sign-off run ``signoff run signoff/falbuck.toml`` on commit fea0d64 (2026-12-22), with the four core cells extracted from the layout; figures marked schematic come from block runs made while each block was designed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 10
     - At fast_hot the two hysteresis steering switches of ``fb_comp`` conducted together in the middle of EN's rising edge, which is negative feedback. EN stalled near 1.6 V, RUN was set from that level, and both valley rows gave no value.
     - serious
     - ``fb_comp`` redrawn: one hysteresis current switched in at the diode side by a single switch, so nothing can overlap, and OUT2 drives a Schmitt trigger whose own feedback finishes each edge, buffered onto EN by two inverters (``doc/notes/fb_comp-en-swing-hot.md``, ``fb_comp-output-stage.md``, ``fb_comp-hysteresis-switch.md``).
     - Own rows on ``fbcomp_block_edge`` (EN loaded by ``ctrl_logic``, step at most 2 ns where EN or OUT2 moves) at every corner: no aborted edge, EN rise 0.87, 1.06 and 0.82 ns and fall 0.57, 0.64 and 0.55 ns at tt, slow_cold and fast_hot on the schematic (runs of the comparator's design, before the core was extracted); offset over 20 samples at each corner within -6.36 to +6.03 mV at three sigma. With the core extracted EN rises in 5.56, 7.29 and 4.98 ns (row missed at tt and slow_cold) and the delay is 74 to 82 us (finding 18). Valley rows at fast_hot: ``valley_buckboost`` 1.4902 V and ``valley_buck`` 1.4912 V at fast_hot, met. At tt and slow_cold both valley runs now stop on latch flips (finding 11).
   * - 11
     - ngspice flipped latches with steady inputs at steps of tens of nanoseconds, and on-times came out 8 % short.
     - serious
     - The switching benches cap the step at 20 ns while EN or RUN is high (5 ns in the valley and charge benches) and at 100 ns between bursts, and fail on any latch change that no input explains (``doc/notes/bench-time-step.md``).
     - ``make review-time-step`` at tt: at 20 ns every on-time within 0.04 % of a 2 ns run and the valleys equal to 0.1 mV; at 50 ns one buck on-time 6.8 % short; at 100 ns and uncapped, latch flips. Unit tests of the latch check. The check still stops some runs with flips at small steps (below).
   * - 12
     - The limit latch was cleared by the same PHI edge that ends ON, so ON could rise again for a nanosecond after a current-limited on-time.
     - serious
     - The limit latch is cleared by PHID, PHI with its fall delayed by 29 to 64 ns, and ON is gated by a copy of PHI from the same inverter (``doc/notes/ctrl_logic-limit-clear-race.md``).
     - Row ``logic_sequence`` (now 30 checks, with a slow PHI fall and a burst end racing BUCK): 0 errors at every corner. Review run ``burst_ends``: not rerun on the final circuits. The earlier run failed on an on-time of 0.81 of the median at 60 to 150 ns steps, when ``burst_ends`` capped no step; a copy of its deck with a 100 ns cap on the repaired logic (schematic core) passed, with two burst ends, one of them with EN falling inside an on-time, the shortest on-time 0.944 of the median, one limit trip and no ON pulse after PHI fell. ``burst_ends`` now caps the step as the other switching benches do.
   * - 13, 22
     - The buck PMOS n-well floated during the on-time, up to 1.1 V below its source, and a PMOS tie driven by the same gate conducts too late and never at 0.6 V in. The schematic had no well diode.
     - serious
     - A transmission-gate tie to VINP whose NMOS half is driven by GTW, one driver stage ahead of the PMOS gate; the well rests at VSTOR between on-times; the well-to-substrate diode is in the schematic (``doc/notes/power_switches-well-tie.md``).
     - Row ``buck_well_tie`` (``switch_block_well``, worst well voltage below VINP or LX1 over pulses at 0.5, 0.6, 1.2 and 2.5 V in): 0.139, 0.172 and 0.109 V at tt, slow_cold and fast_hot in CI on commit 6203cc1, with 0.8 us on-times in the stimulus, met.
   * - 14, 25
     - The first on-time after power-up, or after the input crossed 2.2 V between bursts, ran whole in the stale mode (148.7 mA at 2.5 V in), the mode latch sampled ``mode_comp`` exactly at its validity deadline, and the mode kept at a burst end rested on a 0.5 ns race.
     - moderate
     - The mode latch is buck while BIAS_OK is low, copies BUCK from RUND (RUN delayed by 0.16 to 0.25 us) until the end of the first on-time and then in off-times after PHID, and ``mode_comp`` was made faster and leaner (``doc/notes/ctrl_logic-mode-latch-gap.md``, ``mode_comp-running-current.md``). Note that the decision is taken at about 0.2 us rather than the plan's 0.3 us.
     - Rows ``first_pulse_after_mode_step`` and ``first_pulse_after_powerup``: ``mode_step`` 86.3 mA at tt on the extracted core (CI on commit 6203cc1), met; at slow_cold and fast_hot the run stops on a RUN latch flip (open). On the schematic core 80.6, 89.4 and 73.7 mA, and ``powerup_peak`` 55.3, 56.3 and 57.5 mA at tt, slow_cold and fast_hot; on the extracted core BIAS_OK never rises at slow_cold (open, see ``startup``). Rows ``mode_decision_time`` and ``mode_comp_running_current``: decision 0.101 to 0.154 us over 20 samples at each corner, running current 1.69 to 1.94 uA, rising trip 2.160 to 2.295 V and falling trip 2.140 to 2.183 V over the same 60 samples, all met.
   * - 15
     - ``iq``, ``hyst`` and ``psrr`` were taken before trim, and ``hyst`` and ``psrr`` left BIAS_OK unloaded.
     - serious
     - All three are command benches that run the production trim first, with BIAS_OK loaded by ``ctrl_logic``. The trim now reads VREF_TEST through the tester's meter model.
     - On the extracted core: ``iq`` 85.2 nA at tt and 3.3 V, met; ``hyst`` 33.1, 30.3 and 37.0 mV at tt, slow_cold and fast_hot, met; ``psrr`` 6.34, 4.36 and 7.25 mV at the bench's default tolerances, open (``signoff/pending``): on the extracted core that figure drifts with the solver's tolerance, and the drift is the solver's, not the wiring's.
   * - 16
     - Rows shown met failed under mismatch: the limit and on-time rows ran without samples.
     - serious
     - 20 mismatch samples at every corner on both current limits, both on-time rows, both mode trips and the comparator offset (short decks ``osc_block_ontime`` and ``ilim_block_limit``).
     - On-time 0.525 to 0.813 us over 59 runs with figures (sigma 8.2 % at tt) and current limit 67.6 to 254.3 mA in buck-boost: both rows missed at every corner, open in ``signoff/pending`` with six recorded attempts on the oscillator (``doc/notes/osc-mismatch.md``) and one on the limit (``doc/notes/ilim-mismatch.md``). Comparator offset -6.62 to +4.08 mV at three sigma on the extracted core, inside 7.5 mV, but three fast_hot samples gave no figure, so the row is open. Mode trips met (see 14, 25).
   * - 17
     - Unit tests let a doubled share, a doubled pulse count and a dropped last on-time through, and ``read_table`` and ``result_line`` had no tests.
     - moderate
     - Tests with known answers for each, tests of ``read_table`` and ``result_line``, and ``unittest.main()`` at the end of every file. Four patches in ``tests/mutations/`` plant a doubled share, a doubled pulse count, a dropped last on-time and swapped PHI edges in a copy.
     - ``tests/test_mutations.py`` applies each patch to a copy and runs the other unit tests: each of the four patches makes them fail.
   * - 18
     - Comparator delay on the 0.08 mV/us ramp was 37.1 us at slow_cold against 35 us, and no row held it.
     - moderate
     - Row ``comparator_delay`` on ``fbcomp_block_edge``.
     - On the schematic 23.3, 22.1 and 24.7 us, met. With the core extracted ``hyst`` gives 77.4, 80.7 and 71.6 us at tt, slow_cold and fast_hot: missed, because the drawn comparator's high-impedance nodes carry the wiring (``doc/notes/fb_comp-layout-delay.md``).
   * - 19
     - The core carried no estimated wire loads, and FB would pick up coupling from EN, ENB and OUT2 after layout.
     - moderate
     - The core is drawn (``layout/reg_core.tcl``) with FB and VREF between VSS shields and EN above the last shield, and every bench simulates the extracted netlists of its four cells.
     - ``signoff run signoff/reg_core.toml``: SIGNOFF PASS, zero DRC errors and an LVS match for all four cells, and the planted divider-tap fault fails LVS. On the extracted core ``hysteresis`` is met (30.3 to 37.0 mV), but ``startup``, ``vref_ripple`` and the comparator delay are missed (open in ``signoff/pending``).
   * - 20
     - No run showed regulation at fast_hot, and the review runs at 0.5 V and 1.2 V in were made at tt only.
     - moderate
     - Make targets ``review-corners`` and ``review-regulation``.
     - On the final circuits ``valley_bb_0p5`` at slow_cold and fast_hot and ``valley_bb_1p2`` at slow_cold each stopped on a latch flip (RUN at 880.064 and 870.317 us, STARTED at 880.733 us), so they give no value; the 2 ms ``regulation_buck`` run at fast_hot (2.5 V in, 1 mA) ran three bursts with valleys of 1.4912 to 1.4913 V, VOUT at most 1.570 V and no boost pulse, but its latch check found the STARTED latch flipped at 1803.8 and 2653.8 us, so it does not count as a result; ``regulation_bb`` was not run on the final circuits. Finding 20 stays open
   * - 21, 24
     - No port let production measure VREF, and a test switch's leakage was outside the VREF budget.
     - serious
     - VREF_TEST behind two series switches with a grounded shunt between them, enabled by TEST_EN; meter load 100 Gohm in parallel with 10 pF (``doc/notes/vref-test-shunt-leakage.md``).
     - Rows ``vref_test_reading``, ``vref_test_leakage`` and ``vref_test_shift`` (``vref_block_test``): reading error 0.46, 0.58 and 0.37 mV, leakage 0.50, 0.10 and 0.83 pA and shift 0.020, 0.004 and 0.029 mV at tt, slow_cold and fast_hot (core extracted), met.
   * - 23
     - A 2 ns step everywhere would break the 10-minute limit.
     - serious
     - The cheapest cap that agrees with 2 ns (20 ns, 5 ns in the valley and charge benches, see 11), and short decks for the mismatch rows.
     - Not met with the core extracted: valley runs used more than 600 s of CPU each (seen with ps during the run), ``mode_sweep``, ``start_empty`` and ``powerup_peak`` ran past 25 minutes of wall time on a shared machine, and ``fbcomp_block_edge`` takes about 110 s a run over 63 runs. Open (``ci_time`` in ``signoff/pending``)
   * - 26
     - 0.5 V in, ss, 0 C, low passives: on-time 0.52 us, 85 uA short of 1 mA.
     - serious
     - Timing capacitors 1.17 times wider, 0.69 um string units (``doc/notes/osc-passives-corner.md``).
     - ``make review-charge``, row ``output_charge_0p5``: +66 uA, least of eight corners, nominal only.

Failures found in design
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - D1
     - The mode latch opened in the gap between RUN rising and the first on-time, before the mode comparator was valid.
     - serious
     - A STARTED latch opens the mode latch only in the off-times of a burst (``doc/notes/ctrl_logic-mode-latch-gap.md``).
     - ``logic_block_sequence`` at every corner.
   * - D2
     - Inside the macro the oscillator fired an off-time of 50 ns in a buck burst. Comparator outputs and stack nodes of the phase latch had no static drive, and the simulator left them far outside the rails.
     - serious
     - ``osc`` redrawn with three ramps, full-swing comparator outputs with keepers and every stack node held while its gate is off (``doc/notes/osc-floating-nodes.md``).
     - ``osc_block_timing`` at every corner (see 2), ``valley_buck`` at tt.
   * - D3
     - After a 100 us VSTOR ramp VREF peaked at 2.32 V and was still 43 mV high at 1 ms, and BIAS_OK rose inside the overshoot, so the loop would have driven the output towards VREF/0.8. The start-up lifted PG while NG lagged, and the core then ran at nine times its current.
     - serious
     - ``bias_gen`` lifts NG together with PG, to just below its final value, so VREF always rises from below (``doc/notes/vref-startup-overshoot.md``).
     - Rows ``startup_overshoot``, ``startup_run_hold``, ``startup_overshoot_1ms``, ``startup_overshoot_5ms`` and ``start_from_zero_state_overshoot`` at every corner: at most 0.001 mV on the 100 us and 1 ms ramps and in the start from the zero-current state, 5.8 mV on the 5 ms ramp (fast_hot); RUN peaks at 0.40, 0.49 and 0.20 V at tt, slow_cold and fast_hot early in the ramp, against 0.5 V.
   * - D4
     - The mode and STARTED latches flipped inside one time step with steady inputs, so a buck burst pulsed the boost switch. The flip is numerical.
     - serious
     - Every sign-off run uses trtol 3 in place of ngspice's 7, chosen from eight runs of the same deck (``doc/notes/ctrl_logic-latch-time-step.md``); ``valley_buck`` and ``mode_sweep`` keep failing on a boost pulse in buck mode.
     - ``valley_buck`` and ``mode_sweep`` at tt: ``valley_buck`` 1.4966 V and ``mode_sweep`` 1.4951 to 1.4966 V at tt, with no boost pulse after the first cycle of a buck burst.
   * - D5
     - ``mode_sweep`` took 14 minutes of CPU, over the 10 allowed. The bench inductor had no loss but 0.3 ohm, so the switch nodes rang at 13 MHz for hundreds of microseconds after each burst, and those gaps took 38 % of the time points.
     - minor
     - The inductor model has 20 kohm across it for core loss (Q near 25 at 13 MHz, still 20 at 100 kHz), the buck level of ``mode_sweep`` moved from 2.35 V to 2.60 V (21 pulses in that burst instead of 34), and the run stops four pulses into its last burst.
     - CPU table in ``benches/README.md``.
