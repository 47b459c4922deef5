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
        self.assertGreaterEqual(result["pulses"], 20)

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


if __name__ == "__main__":
    unittest.main()
