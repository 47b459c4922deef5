import unittest

import numpy

from falbuck import pulses
from falbuck.waveform import MeasurementError

VDD = 2.9


def train(peaks, on=0.65e-6, period=1.95e-6, start=1e-6, tail=1e-6, step=2e-9):
    """PHI on-times from `start`, with a triangular current that peaks at the end of each on-time."""
    end = start + len(peaks) * period + tail
    time = numpy.arange(0, end, step)
    phi = numpy.zeros_like(time)
    current = numpy.zeros_like(time)
    for index, peak in enumerate(peaks):
        rise = start + index * period
        inside = (time >= rise) & (time < rise + on)
        phi[inside] = VDD
        current[inside] = peak * (time[inside] - rise) / on
        reset = (time >= rise + on) & (time < rise + 2 * on)
        current[reset] = peak * (1 - (time[reset] - rise - on) / on)
    return time, current, phi


class FirstPulsePeakTest(unittest.TestCase):
    def test_known_answer(self):
        time, current, phi = train([0.05, 0.09, 0.06])
        self.assertAlmostEqual(pulses.first_pulse_peak(time, current, phi, VDD, 2e-6), 0.09, delta=0.001)

    def test_first_pulse_of_the_run(self):
        time, current, phi = train([0.05, 0.09, 0.06])
        self.assertAlmostEqual(pulses.first_pulse_peak(time, current, phi, VDD, 0.0), 0.05, delta=0.001)

    def test_doubled_current_doubles_the_peak(self):
        time, current, phi = train([0.05, 0.09, 0.06])
        single = pulses.first_pulse_peak(time, current, phi, VDD, 2e-6)
        double = pulses.first_pulse_peak(time, 2 * current, phi, VDD, 2e-6)
        self.assertAlmostEqual(double / single, 2.0, places=6)

    def test_peak_after_the_phi_fall_is_kept(self):
        time, current, phi = train([0.05, 0.09, 0.06])
        # the switches turn off some ns after PHI falls, so the current peaks late
        late = numpy.interp(time - 20e-9, time, current)
        self.assertAlmostEqual(pulses.first_pulse_peak(time, late, phi, VDD, 2e-6), 0.09, delta=0.001)

    def test_later_larger_pulse_is_not_taken(self):
        time, current, phi = train([0.05, 0.04, 0.12])
        self.assertAlmostEqual(pulses.first_pulse_peak(time, current, phi, VDD, 2e-6), 0.04, delta=0.001)

    def test_inverted_phi_is_not_the_same_pulse(self):
        time, current, phi = train([0.05, 0.09, 0.06])
        self.assertAlmostEqual(pulses.first_pulse_peak(time, current, phi, VDD, 1.5e-6), 0.09, delta=0.001)
        self.assertLess(pulses.first_pulse_peak(time, current, VDD - phi, VDD, 1.5e-6), 0.06)

    def test_no_pulse_after_the_moment_fails(self):
        time, current, phi = train([0.05, 0.09])
        with self.assertRaises(MeasurementError):
            pulses.first_pulse_peak(time, current, phi, VDD, 4e-6)

    def test_run_ending_inside_the_pulse_fails(self):
        time, current, phi = train([0.05, 0.09], tail=0)
        cut = time < 3.0e-6 + 0.5e-6
        with self.assertRaises(MeasurementError):
            pulses.first_pulse_peak(time[cut], current[cut], phi[cut], VDD, 2e-6)

    def test_run_ending_just_after_the_fall_fails(self):
        time, current, phi = train([0.05, 0.09], tail=0)
        cut = time < 2.95e-6 + 0.65e-6 + 20e-9
        with self.assertRaises(MeasurementError):
            pulses.first_pulse_peak(time[cut], current[cut], phi[cut], VDD, 2e-6)

    def test_dropped_last_point_keeps_a_whole_pulse(self):
        time, current, phi = train([0.05, 0.09])
        value = pulses.first_pulse_peak(time[:-1], current[:-1], phi[:-1], VDD, 2e-6)
        self.assertAlmostEqual(value, 0.09, delta=0.001)

    def test_garbled_input_fails(self):
        time, current, phi = train([0.05, 0.09])
        with self.assertRaises(MeasurementError):
            pulses.first_pulse_peak(time, current[:-1], phi, VDD, 0.0)
        current = current.copy()
        current[10] = numpy.nan
        with self.assertRaises(MeasurementError):
            pulses.first_pulse_peak(time, current, phi, VDD, 0.0)


class BurstPeaksTest(unittest.TestCase):
    def test_known_answer_in_order(self):
        # on-times start at 1, 2.95, 4.9 and 6.85 us
        time, current, phi = train([0.05, 0.14, 0.06, 0.11])
        peaks = pulses.burst_peaks(time, current, phi, VDD, 0.0, 10e-6)
        self.assertEqual(len(peaks), 4)
        for value, expected in zip(peaks, [0.05, 0.14, 0.06, 0.11]):
            self.assertAlmostEqual(value, expected, delta=0.001)

    def test_largest_in_either_order(self):
        for order in ([0.05, 0.14], [0.14, 0.05]):
            time, current, phi = train(order)
            self.assertAlmostEqual(pulses.burst_peaks(time, current, phi, VDD, 0.0, 10e-6).max(), 0.14, delta=0.001)

    def test_window_keeps_its_own_pulses(self):
        time, current, phi = train([0.05, 0.14, 0.06, 0.11])
        peaks = pulses.burst_peaks(time, current, phi, VDD, 2e-6, 6e-6)
        self.assertEqual(len(peaks), 2)
        self.assertAlmostEqual(peaks[-1], 0.06, delta=0.001)

    def test_last_whole_pulse_is_kept(self):
        time, current, phi = train([0.05, 0.09, 0.12])
        self.assertAlmostEqual(pulses.burst_peaks(time, current, phi, VDD, 0.0, 10e-6)[-1], 0.12, delta=0.001)

    def test_doubled_current_doubles_the_peaks(self):
        time, current, phi = train([0.05, 0.09])
        single = pulses.burst_peaks(time, current, phi, VDD, 0.0, 10e-6)
        double = pulses.burst_peaks(time, 2 * current, phi, VDD, 0.0, 10e-6)
        self.assertAlmostEqual(double[1] / single[1], 2.0, places=6)

    def test_no_pulse_in_the_window_fails(self):
        time, current, phi = train([0.05, 0.09])
        with self.assertRaises(MeasurementError):
            pulses.burst_peaks(time, current, phi, VDD, 5e-6, 6e-6)

    def test_garbled_input_fails(self):
        time, current, phi = train([0.05, 0.09])
        with self.assertRaises(MeasurementError):
            pulses.burst_peaks(time, current[:-1], phi, VDD, 0.0, 10e-6)


class OnTimeAfterTest(unittest.TestCase):
    def test_edges_in_order(self):
        time, current, phi = train([0.05, 0.09])
        rise, fall = pulses.on_time_after(time, phi, VDD, 2e-6)
        self.assertAlmostEqual(rise, 2.95e-6, delta=3e-9)
        self.assertAlmostEqual(fall - rise, 0.65e-6, delta=5e-9)


class GateHighTimeTest(unittest.TestCase):
    def test_known_answer(self):
        time = numpy.linspace(0, 2e-6, 2001)
        gate = numpy.where((time > 0.5e-6) & (time < 0.8e-6), VDD, 0.0)
        self.assertAlmostEqual(pulses.gate_high_time(time, gate, VDD, 0.4e-6, 1.2e-6), 0.3e-6, delta=2e-9)

    def test_gate_low_throughout(self):
        time = numpy.linspace(0, 2e-6, 2001)
        self.assertEqual(pulses.gate_high_time(time, numpy.zeros_like(time), VDD, 0.4e-6, 1.2e-6), 0.0)

    def test_window_outside_the_run_fails(self):
        time = numpy.linspace(0, 2e-6, 2001)
        with self.assertRaises(MeasurementError):
            pulses.gate_high_time(time, numpy.zeros_like(time), VDD, 1.5e-6, 2.5e-6)


if __name__ == "__main__":
    unittest.main()
