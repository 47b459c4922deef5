import unittest

import numpy

from falbuck import waveform
from falbuck.waveform import MeasurementError

VDD = 2.9
PERIOD = 2e-6


def burst(load_slope=-100.0, step=2.0e-4, en_at=0.8e-3, end=0.9e-3, first_boost_only=True, boosts=()):
    """A precharged output coasting at load_slope V/s until EN rises, then pulses every 2 us that add step V each."""
    time = numpy.arange(0, end, 0.05e-6)
    vout = 1.58 + load_slope * time
    en = numpy.where(time >= en_at, VDD, 0.0)
    phase = (time - en_at) % PERIOD
    running = time >= en_at
    phi = numpy.where(running & (phase < PERIOD / 3), VDD, 0.0)
    count = numpy.floor((time - en_at) / PERIOD) + 1
    vout = numpy.where(running, vout + step * count, vout)
    boost = numpy.where(running & (phase < PERIOD / 3) & (count <= 1), VDD, 0.0)
    for index in boosts:
        boost = numpy.where(running & (phase < PERIOD / 3) & (count == index), VDD, boost)
    return time, vout, en, phi, boost


class CrossingTest(unittest.TestCase):
    def test_interpolates_rising_and_falling(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0])
        values = numpy.array([0.0, 2.0, 2.0, 0.0])
        self.assertAlmostEqual(waveform.crossings(time, values, 1.0, "rise")[0], 0.5)
        self.assertAlmostEqual(waveform.crossings(time, values, 1.0, "fall")[0], 2.5)

    def test_edge_direction_is_kept(self):
        time = numpy.array([0.0, 1.0, 2.0])
        values = numpy.array([2.0, 0.0, 0.0])
        self.assertEqual(len(waveform.crossings(time, values, 1.0, "rise")), 0)
        self.assertEqual(len(waveform.crossings(time, values, 1.0, "fall")), 1)

    def test_unknown_edge_fails(self):
        with self.assertRaises(ValueError):
            waveform.crossings([0, 1], [0, 1], 0.5, "up")


class ValleyTest(unittest.TestCase):
    def test_known_answer(self):
        result = waveform.valley(*burst()[:4], VDD)
        # coast 0.08 V in 0.8 ms, then the first pulse adds 0.2 mV at once
        self.assertAlmostEqual(result["valley_v"], 1.50, delta=1e-4)
        self.assertAlmostEqual(result["en_rise_us"], 800.0, delta=0.1)
        # one pulse every 2 us from 800 us to the end at 900 us
        self.assertEqual(result["pulses"], 50)

    def test_rise_is_per_pulse_net_of_load(self):
        # 15 pulses of 0.2 mV less 15 periods of 0.2 mV/us load... here 0.1 V/ms over 30 us is 3 mV
        result = waveform.valley(*burst(step=4e-4)[:4], VDD)
        self.assertAlmostEqual(result["rise_mv"], 15 * 0.4 - 3.0, delta=0.05)

    def test_stage_that_delivers_nothing_fails(self):
        with self.assertRaisesRegex(MeasurementError, "fell"):
            waveform.valley(*burst(step=0.0)[:4], VDD)

    def test_stage_short_of_the_load_fails(self):
        # each pulse brings 0.15 mV against 0.2 mV taken by the load in a period
        with self.assertRaisesRegex(MeasurementError, "fell"):
            waveform.valley(*burst(step=1.5e-4)[:4], VDD)

    def test_en_high_at_start_fails(self):
        time, vout, en, phi, _ = burst()
        en[:5] = VDD
        with self.assertRaisesRegex(MeasurementError, "t = 0"):
            waveform.valley(time, vout, en, phi, VDD)

    def test_en_that_never_rises_fails(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaisesRegex(MeasurementError, "never rose"):
            waveform.valley(time, vout, numpy.zeros_like(en), phi, VDD)

    def test_too_few_pulses_fails(self):
        with self.assertRaisesRegex(MeasurementError, "pulses"):
            waveform.valley(*burst(end=0.83e-3)[:4], VDD)

    def test_swapped_en_and_phi_fails(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaises(MeasurementError):
            waveform.valley(time, vout, phi, en, VDD)

    def test_boost_in_first_cycle_only_passes(self):
        time, vout, en, phi, boost = burst()
        self.assertEqual(waveform.valley(time, vout, en, phi, VDD, boost=boost)["boost_pulses_late"], 0)

    def test_late_boost_pulse_fails(self):
        time, vout, en, phi, boost = burst(boosts=(7,))
        with self.assertRaisesRegex(MeasurementError, "boost"):
            waveform.valley(time, vout, en, phi, VDD, boost=boost)

    def test_garbled_inputs_fail(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaises(MeasurementError):
            waveform.valley(time, vout[:-1], en, phi, VDD)
        vout = vout.copy()
        vout[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            waveform.valley(time, vout, en, phi, VDD)
        with self.assertRaises(MeasurementError):
            waveform.valley(time[::-1], vout, en, phi, VDD)


class BurstChargeTest(unittest.TestCase):
    # the bench's 10 uF; the load takes 100 V/s, that is 1 mA
    CAPACITANCE = 10e-6

    def test_known_answer(self):
        # each pulse adds 0.3 mV every 2 us, 150 V/s, against the load's 100 V/s: 0.5 mA net
        result = waveform.burst_charge(*burst(step=3e-4)[:4], VDD, self.CAPACITANCE)
        self.assertAlmostEqual(result["net_a"], 0.5e-3, delta=1e-6)
        self.assertAlmostEqual(result["en_rise_us"], 800.0, delta=0.1)
        self.assertEqual(result["pulses"], 50)
        self.assertFalse(result["ended"])

    def test_stage_short_of_the_load_is_negative(self):
        # 0.15 mV a pulse is 75 V/s against 100 V/s
        result = waveform.burst_charge(*burst(step=1.5e-4)[:4], VDD, self.CAPACITANCE)
        self.assertAlmostEqual(result["net_a"], -0.25e-3, delta=1e-6)

    def test_scales_with_capacitance(self):
        small = waveform.burst_charge(*burst(step=3e-4)[:4], VDD, self.CAPACITANCE)["net_a"]
        large = waveform.burst_charge(*burst(step=3e-4)[:4], VDD, 2 * self.CAPACITANCE)["net_a"]
        self.assertAlmostEqual(large, 2 * small, delta=1e-7)

    def test_burst_that_ends_counts_its_own_pulses(self):
        time, vout, en, phi, _ = burst(step=3e-4)
        en = numpy.where(time >= 0.85e-3, 0.0, en)
        result = waveform.burst_charge(time, vout, en, phi, VDD, self.CAPACITANCE)
        # pulses at 800, 802 ... 848 us
        self.assertEqual(result["pulses"], 25)
        self.assertTrue(result["ended"])
        self.assertAlmostEqual(result["net_a"], 0.5e-3, delta=1e-6)

    def test_late_change_of_slope_is_seen(self):
        # the stage delivers nothing after 850 us; a fit that dropped the later pulses would miss it
        time, vout, en, phi, _ = burst(step=3e-4)
        late = time >= 0.85e-3
        vout = numpy.where(late, vout[numpy.searchsorted(time, 0.85e-3)] - 100.0 * (time - 0.85e-3), vout)
        result = waveform.burst_charge(time, vout, en, phi, VDD, self.CAPACITANCE)
        self.assertLess(result["net_a"], 0.3e-3)

    def test_en_high_at_start_fails(self):
        time, vout, en, phi, _ = burst()
        en[:5] = VDD
        with self.assertRaisesRegex(MeasurementError, "t = 0"):
            waveform.burst_charge(time, vout, en, phi, VDD, self.CAPACITANCE)

    def test_en_that_never_rises_fails(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaisesRegex(MeasurementError, "never rose"):
            waveform.burst_charge(time, vout, numpy.zeros_like(en), phi, VDD, self.CAPACITANCE)

    def test_too_few_pulses_fails(self):
        with self.assertRaisesRegex(MeasurementError, "pulses"):
            waveform.burst_charge(*burst(end=0.83e-3)[:4], VDD, self.CAPACITANCE)

    def test_swapped_en_and_phi_fails(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaises(MeasurementError):
            waveform.burst_charge(time, vout, phi, en, VDD, self.CAPACITANCE)

    def test_garbled_inputs_fail(self):
        time, vout, en, phi, _ = burst()
        with self.assertRaises(MeasurementError):
            waveform.burst_charge(time, vout[:-1], en, phi, VDD, self.CAPACITANCE)
        vout = vout.copy()
        vout[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            waveform.burst_charge(time, vout, en, phi, VDD, self.CAPACITANCE)


def sweep(levels=(2.10, 2.35, 2.10), boost_in=None, end=1.0e-3):
    """Three bursts of five pulses, EN high from 100 to 120 us, 400 to 420 us and 700 to 720 us."""
    time = numpy.arange(0, end, 0.05e-6)
    en = numpy.zeros_like(time)
    phi = numpy.zeros_like(time)
    boost = numpy.zeros_like(time)
    vin = numpy.full_like(time, levels[0])
    vout = numpy.full_like(time, 1.52)
    boost_in = boost_in or [level < 2.2 for level in levels]
    for index, (start, level) in enumerate(zip((100e-6, 400e-6, 700e-6), levels)):
        window = (time >= start) & (time < start + 20e-6)
        en[window] = VDD
        vin[time >= start - 50e-6] = level
        phase = (time - start) % PERIOD
        pulse = window & (phase < PERIOD / 3)
        phi[pulse] = VDD
        if boost_in[index]:
            boost[pulse] = VDD
        vout[window] = 1.50 + 0.005 * index
    return time, vout, en, phi, boost, vin


class ModeSweepTest(unittest.TestCase):
    def test_known_answer(self):
        valleys, modes = waveform.mode_sweep(*sweep(), VDD, (2.10, 2.35, 2.10))
        self.assertEqual(modes, ["buck-boost", "buck", "buck-boost"])
        for found, wanted in zip(valleys, (1.500, 1.505, 1.510)):
            self.assertAlmostEqual(found, wanted, places=6)

    def test_buck_burst_with_boost_pulses_fails(self):
        with self.assertRaisesRegex(MeasurementError, "buck burst"):
            waveform.mode_sweep(*sweep(boost_in=[True, True, True]), VDD, (2.10, 2.35, 2.10))

    def test_buck_boost_burst_without_boost_fails(self):
        with self.assertRaisesRegex(MeasurementError, "never pulsed"):
            waveform.mode_sweep(*sweep(boost_in=[False, False, True]), VDD, (2.10, 2.35, 2.10))

    def test_levels_in_the_other_order_fail(self):
        with self.assertRaisesRegex(MeasurementError, "ran at"):
            waveform.mode_sweep(*sweep(), VDD, (2.35, 2.10, 2.35))

    def test_missing_burst_fails(self):
        with self.assertRaisesRegex(MeasurementError, "bursts"):
            waveform.mode_sweep(*sweep(end=0.6e-3), VDD, (2.10, 2.35, 2.10))

    def test_run_stopping_in_the_last_burst_after_its_valley(self):
        valleys, modes = waveform.mode_sweep(*sweep(end=0.715e-3), VDD, (2.10, 2.35, 2.10))
        self.assertEqual(modes, ["buck-boost", "buck", "buck-boost"])
        self.assertAlmostEqual(valleys[2], 1.510, places=6)

    def test_run_stopping_before_the_last_valley_fails(self):
        with self.assertRaisesRegex(MeasurementError, "before its valley"):
            waveform.mode_sweep(*sweep(end=0.705e-3), VDD, (2.10, 2.35, 2.10))

    def test_run_stopping_inside_an_earlier_burst_fails(self):
        with self.assertRaisesRegex(MeasurementError, "bursts"):
            waveform.mode_sweep(*sweep(end=0.41e-3), VDD, (2.10, 2.35, 2.10))


def power_up(ready_at=300e-6, first_pulse=310e-6, step=1e-3, end=500e-6):
    time = numpy.arange(0, end, 0.05e-6)
    bias_ok = numpy.where(time >= ready_at, VDD, 0.0)
    running = time >= first_pulse
    phi = numpy.where(running & ((time - first_pulse) % PERIOD < PERIOD / 3), VDD, 0.0)
    count = numpy.where(running, numpy.floor((time - first_pulse) / PERIOD) + 1, 0)
    return time, step * count, bias_ok, phi


class StartFromEmptyTest(unittest.TestCase):
    def test_known_answer(self):
        result = waveform.start_from_empty(*power_up(), VDD)
        # pulses from 310 us to 500 us every 2 us, 1 mV each
        self.assertEqual(result["pulses"], 95)
        self.assertAlmostEqual(result["vout_rise_mv"], 95.0, delta=1e-6)
        self.assertAlmostEqual(result["bias_ok_us"], 300.0, delta=0.1)

    def test_pulse_before_bias_ok_fails(self):
        with self.assertRaisesRegex(MeasurementError, "while BIAS_OK was low"):
            waveform.start_from_empty(*power_up(first_pulse=290e-6), VDD)

    def test_pulse_within_the_bias_ok_edge_passes(self):
        time, vout, bias_ok, phi = power_up()
        edge = (time >= 299.95e-6) & (time < 300e-6)
        bias_ok[edge] = 0.5 * VDD
        phi[edge] = VDD
        self.assertEqual(waveform.start_from_empty(time, vout, bias_ok, phi, VDD)["pulses"], 96)

    def test_no_pulses_fails(self):
        with self.assertRaisesRegex(MeasurementError, "pulses"):
            waveform.start_from_empty(*power_up(first_pulse=499e-6), VDD)

    def test_output_that_does_not_rise_fails(self):
        with self.assertRaisesRegex(MeasurementError, "did not rise"):
            waveform.start_from_empty(*power_up(step=0.0), VDD)

    def test_bias_ok_swapped_with_phi_fails(self):
        time, vout, bias_ok, phi = power_up()
        with self.assertRaises(MeasurementError):
            waveform.start_from_empty(time, vout, phi, bias_ok, VDD)


def bursts_with_ends(en_falls=(104.3e-6, 151.0e-6), cut=None, end=200e-6, shorten=None):
    """Bursts from 100 and 140 us; EN falls at the times given, RUN clears at the end of the on-time then running or next."""
    time = numpy.arange(0, end, 0.01e-6)
    en = numpy.zeros_like(time)
    phi = numpy.zeros_like(time)
    run = numpy.zeros_like(time)
    for start, fall in zip((100e-6, 140e-6), en_falls):
        en[(time >= start) & (time < fall)] = VDD
        stop = start + (numpy.floor((fall - start) / PERIOD) + 1) * PERIOD - 2 * PERIOD / 3
        if (fall - start) % PERIOD >= PERIOD / 3:
            stop += PERIOD
        running = (time >= start) & (time < stop)
        run[running] = VDD
        phi[running & ((time - start) % PERIOD < PERIOD / 3)] = VDD
    if cut is not None:
        phi[(time >= cut) & (time < cut + 0.5e-6)] = 0.0
    if shorten is not None:
        # the last on-time of the run loses that share of its width at its end
        last = numpy.nonzero(phi > 0)[0][-1]
        width = round(PERIOD / 3 / 0.01e-6)
        phi[last - round(shorten * width) + 1:last + 1] = 0.0
    return time, en, phi, run


class BurstEndTest(unittest.TestCase):
    def test_known_answer(self):
        # first burst: EN falls 4.3 us in, inside the third on-time; second: 11.0 us in, in an off-time
        result = waveform.burst_ends(*bursts_with_ends(), VDD)
        self.assertEqual(result["ends"], 2)
        self.assertEqual(result["en_fall_in_on_time"], 1)
        # the 10 ns grid leaves the last pulse of each burst a sample short
        self.assertGreater(result["shortest_on_time_share"], 0.97)

    def test_both_in_on_times(self):
        result = waveform.burst_ends(*bursts_with_ends(en_falls=(104.1e-6, 150.3e-6)), VDD)
        self.assertEqual(result["en_fall_in_on_time"], 2)

    def test_runt_fails(self):
        with self.assertRaisesRegex(MeasurementError, "runt"):
            waveform.burst_ends(*bursts_with_ends(cut=104.2e-6), VDD)

    def test_shortest_share_known_answer(self):
        # the last on-time of the run is 6 % short, which is no runt yet
        result = waveform.burst_ends(*bursts_with_ends(shorten=0.06), VDD)
        self.assertAlmostEqual(result["shortest_on_time_share"], 0.94, delta=0.005)

    def test_runt_in_the_last_on_time_fails(self):
        with self.assertRaisesRegex(MeasurementError, "runt"):
            waveform.burst_ends(*bursts_with_ends(shorten=0.3), VDD)

    def test_run_clearing_mid_off_time_fails(self):
        time, en, phi, run = bursts_with_ends()
        # second burst: EN fell in an off-time, and RUN must wait for the next on-time to end
        run[(time >= 151.5e-6) & (time < 153e-6)] = 0.0
        with self.assertRaises(MeasurementError):
            waveform.burst_ends(time, en, phi, run, VDD)


def latch(edges, end=10e-6, step=1e-9):
    """A latch output high from 2 to 5 us, and active-low set and reset inputs pulsed 10 ns at the given times."""
    time = numpy.arange(0, end, step)
    state = numpy.where((time > 2e-6) & (time < 5e-6), VDD, 0.0)
    inputs = []
    for moment in edges:
        inputs.append(numpy.where((time > moment - 10e-9) & (time < moment + 10e-9), 0.0, VDD))
    return time, state, inputs


class UnexplainedChangeTest(unittest.TestCase):
    def test_edges_with_their_inputs_pass(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        self.assertEqual(waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD), [])

    def test_flip_with_steady_inputs_is_found(self):
        time, state, (set_b, reset_b) = latch((2e-6, 8e-6))
        found = waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 5e-6, delta=2e-9)

    def test_swapped_set_and_reset_are_both_found(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        self.assertEqual(len(waveform.unexplained_changes(time, state, [reset_b], [set_b], VDD)), 2)

    def test_any_of_several_inputs_allows_an_edge(self):
        time, state, (set_b, reset_b, other) = latch((2e-6, 7e-6, 5e-6))
        self.assertEqual(waveform.unexplained_changes(time, state, [set_b], [reset_b, other], VDD), [])

    def test_last_edge_of_the_run_is_judged(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        state[time > 9.5e-6] = VDD
        found = waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 9.5e-6, delta=2e-9)

    def test_slow_input_edge_above_half_allows_an_edge(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        set_b[(time > 1.99e-6) & (time < 2.01e-6)] = 0.7 * VDD
        self.assertEqual(waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD), [])

    def test_input_near_its_rail_does_not_allow_an_edge(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        set_b[(time > 1.99e-6) & (time < 2.01e-6)] = 0.85 * VDD
        self.assertEqual(len(waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD)), 1)

    def test_input_that_moved_long_before_does_not_count(self):
        time, state, (set_b, reset_b) = latch((1.5e-6, 5e-6))
        self.assertEqual(len(waveform.unexplained_changes(time, state, [set_b], [reset_b], VDD)), 1)

    def test_garbled_input_fails(self):
        time, state, (set_b, reset_b) = latch((2e-6, 5e-6))
        with self.assertRaises(MeasurementError):
            waveform.unexplained_changes(time, state, [set_b[:-1]], [reset_b], VDD)
        with self.assertRaises(ValueError):
            waveform.unexplained_changes(time, state, [], [reset_b], VDD)


def triangle(low_trip=1.200, high_trip=1.230, delay=30e-6, step=1e-6):
    """FB down from 1.248 V to 1.184 V and back at 0.02 mV/us, then down at 0.08 mV/us from 7 ms; VREF 1.2 V."""
    time = numpy.arange(0, 8e-3, step)
    fb = numpy.interp(time, [0, 0.2e-3, 3.4e-3, 3.6e-3, 6.8e-3, 7.0e-3, 7.8e-3, 8e-3],
                      [1.248, 1.248, 1.184, 1.184, 1.248, 1.248, 1.184, 1.184])
    vref = numpy.full_like(time, 1.2)
    down = 0.2e-3 + (1.248 - low_trip) / 0.064 * 3.2e-3 + delay
    up = 3.6e-3 + (high_trip - 1.184) / 0.064 * 3.2e-3 + delay
    ramp = 7.0e-3 + (1.248 - 1.2) / 0.064 * 0.8e-3 + delay
    en = numpy.where(((time >= down) & (time < up)) | (time >= ramp), VDD, 0.0)
    return time, fb, vref, en


class TripsTest(unittest.TestCase):
    def test_known_answer(self):
        result = waveform.trips(*triangle(delay=0), VDD, delay_from=7e-3, lead=0)
        self.assertAlmostEqual(result["hysteresis_mv"], 30.0, delta=0.05)
        self.assertAlmostEqual(result["lower_trip_offset_mv"], 0.0, delta=0.05)
        self.assertAlmostEqual(result["delay_us"], 0.0, delta=1.0)

    def test_delay_and_offset(self):
        # 30 us late on the ramp; FB is read 2 us before each edge, which is still past the trip
        result = waveform.trips(*triangle(low_trip=1.196, delay=30e-6), VDD, delay_from=7e-3)
        self.assertAlmostEqual(result["delay_us"], 30.0, delta=1.0)
        self.assertAlmostEqual(result["lower_trip_offset_mv"], -4.0 - 0.02 * 28, delta=0.05)
        self.assertAlmostEqual(result["hysteresis_mv"], 34.0 + 2 * 0.02 * 28, delta=0.05)

    def test_en_high_at_start_fails(self):
        time, fb, vref, en = triangle()
        en[:10] = VDD
        with self.assertRaisesRegex(MeasurementError, "t = 0"):
            waveform.trips(time, fb, vref, en, VDD, delay_from=7e-3)

    def test_aborted_edge_fails(self):
        time, fb, vref, en = triangle()
        en[(time > 1e-3) & (time < 1.01e-3)] = VDD
        with self.assertRaisesRegex(MeasurementError, "rose 3 times"):
            waveform.trips(time, fb, vref, en, VDD, delay_from=7e-3)

    def test_missing_delay_edge_fails(self):
        time, fb, vref, en = triangle()
        en[time >= 7e-3] = 0.0
        with self.assertRaises(MeasurementError):
            waveform.trips(time, fb, vref, en, VDD, delay_from=7e-3)

    def test_swapped_fb_and_vref_fails(self):
        time, fb, vref, en = triangle()
        with self.assertRaises(MeasurementError):
            waveform.trips(time, vref, fb, en, VDD, delay_from=7e-3)


def ramp_up(settle_at=1e-3, overshoot=0.0, end=5e-3, drift=0.0):
    """0 to 1.2 V, exactly reached at settle_at, with a peak of overshoot on the way, then a slow drift."""
    time = numpy.arange(0, end, 1e-6)
    values = numpy.where(time < settle_at, 1.2 * time / settle_at, 1.2 + drift * (time - settle_at))
    values[(time > 0.9 * settle_at) & (time < settle_at)] += overshoot
    return time, values


class SettlingTest(unittest.TestCase):
    def test_known_answer(self):
        result = waveform.settling(*ramp_up(), share=0.01, final_from=4.3e-3)
        # inside 1 % of 1.2 V from 0.99 of the ramp
        self.assertAlmostEqual(result["settle_s"], 0.99e-3, delta=2e-6)
        self.assertAlmostEqual(result["final"], 1.2, places=9)
        self.assertAlmostEqual(result["overshoot"], 0.0, places=9)

    def test_overshoot_sets_the_time(self):
        result = waveform.settling(*ramp_up(overshoot=0.05), share=0.01, final_from=4.3e-3)
        self.assertAlmostEqual(result["settle_s"], 1e-3, delta=2e-6)
        self.assertAlmostEqual(result["overshoot"], 0.05 + 1.2 * 0.999 - 1.2, delta=2e-3)

    def test_late_excursion_fails(self):
        time, values = ramp_up()
        values[-1] = 1.25
        with self.assertRaises(MeasurementError):
            waveform.settling(time, values, share=0.01, final_from=4.3e-3)

    def test_drift_fails(self):
        with self.assertRaisesRegex(MeasurementError, "still moving"):
            waveform.settling(*ramp_up(drift=1.0), share=0.01, final_from=4.3e-3)

    def test_short_run_fails(self):
        with self.assertRaises(MeasurementError):
            waveform.settling(*ramp_up(end=4.2e-3), share=0.01, final_from=4.3e-3)


class OnTimeTest(unittest.TestCase):
    def test_known_answer(self):
        time, _, _, phi, _ = burst()
        widths = waveform.on_times(time, phi, VDD)
        # 50 pulses of a third of 2 us; the last, cut by the end of the run at 899.95 us, is left out
        self.assertEqual(len(widths), 50)
        self.assertAlmostEqual(widths.min() * 1e6, 2 / 3, delta=0.03)
        self.assertAlmostEqual(widths.max() * 1e6, 2 / 3, delta=0.03)

    def test_short_last_pulse_is_kept(self):
        time, _, _, phi, _ = burst()
        last = numpy.nonzero(phi > 0)[0][-1]
        phi[last - 6:last + 1] = 0.0
        widths = waveform.on_times(time, phi, VDD)
        self.assertAlmostEqual(widths[-1] * 1e6, widths[0] * 1e6 - 0.35, delta=0.01)

    def test_run_ending_high_drops_the_open_pulse(self):
        time, _, _, phi, _ = burst(end=0.9003e-3)
        self.assertEqual(len(waveform.on_times(time, phi, VDD)), 50)

    def test_flat_phi_fails(self):
        time, _, _, phi, _ = burst()
        with self.assertRaisesRegex(MeasurementError, "never rose"):
            waveform.on_times(time, numpy.zeros_like(phi), VDD)


if __name__ == "__main__":
    unittest.main()
