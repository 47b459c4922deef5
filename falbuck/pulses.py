"""Measurements on single pulses of the power stage: the peak current of a chosen pulse and the mode it ran in."""

import numpy

from .waveform import MeasurementError, _checked, crossings

# the driver chain and the switch turn off some ns after PHI falls, and the current peaks then
AFTER_FALL = 100e-9


def on_time_after(time, phi, vdd, after):
    """(rise, fall) of PHI's first whole on-time that starts after the given moment."""
    time, phi = _checked(time, phi)
    half = vdd / 2
    rises = crossings(time, phi, half, "rise")
    rises = rises[rises > after]
    if not len(rises):
        raise MeasurementError(f"PHI did not rise after {after * 1e6:.3f} us")
    falls = crossings(time, phi, half, "fall")
    falls = falls[falls > rises[0]]
    if not len(falls) or falls[0] + AFTER_FALL > time[-1]:
        raise MeasurementError("the run ended inside the on-time")
    return float(rises[0]), float(falls[0])


def first_pulse_peak(time, current, phi, vdd, after):
    """Peak of the current in the first on-time that starts after `after`, until the switches are off."""
    time, current, phi = _checked(time, current, phi)
    rise, fall = on_time_after(time, phi, vdd, after)
    window = (time >= rise) & (time <= fall + AFTER_FALL)
    return float(current[window].max())


def gate_high_time(time, gate, vdd, start, stop):
    """How long a switch gate was above half of vdd between start and stop."""
    time, gate = _checked(time, gate)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the run")
    grid = numpy.linspace(start, stop, 2001)
    high = numpy.interp(grid, time, gate) >= vdd / 2
    return float(numpy.count_nonzero(high) / len(grid) * (stop - start))


def burst_peaks(time, current, phi, vdd, start, stop):
    """Peak of the current in each whole on-time that starts between start and stop, until the switches are off."""
    time, current, phi = _checked(time, current, phi)
    half = vdd / 2
    rises = crossings(time, phi, half, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = crossings(time, phi, half, "fall")
    peaks = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later) or later[0] + AFTER_FALL > time[-1]:
            break
        window = (time >= rise) & (time <= later[0] + AFTER_FALL)
        peaks.append(float(current[window].max()))
    if not peaks:
        raise MeasurementError("no whole on-time between the given moments")
    return numpy.array(peaks)
