"""Measurements on transient waveforms, each made only after checking that the event it measures happened."""

import numpy


class MeasurementError(Exception):
    """The run did not do what the bench measures."""


def _checked(time, *columns):
    time = numpy.asarray(time, dtype=float)
    arrays = [numpy.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("the waveform has fewer than two points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasurementError("a waveform's length differs from its time axis")
    for array in (time, *arrays):
        if not numpy.all(numpy.isfinite(array)):
            raise MeasurementError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("the time axis does not increase")
    return (time, *arrays)


def crossings(time, values, level, edge):
    """Times where values cross level going up (edge 'rise') or down ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    time, values = _checked(time, values)
    above = values >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def at(time, values, moments):
    """Values interpolated at the given moments, which must lie inside the run."""
    time, values = _checked(time, values)
    moments = numpy.atleast_1d(numpy.asarray(moments, dtype=float))
    if numpy.any(moments < time[0]) or numpy.any(moments > time[-1]):
        raise MeasurementError("a sample time lies outside the run")
    return numpy.interp(moments, time, values)


def valley(time, vout, en, phi, vdd, pulses=20, rise_from=5, boost=None):
    """The output valley of a burst that starts from a precharged output.

    EN must be low at t = 0 and then rise, and PHI must pulse at least `pulses` times after it.
    The output, sampled at the start of each on-time, must rise from pulse `rise_from` to pulse
    `pulses`: a stage that can't carry the load would still show a good valley for a while.
    With boost given (a buck-mode run), the boost gate may pulse only in the first cycle.
    """
    time, vout, en, phi = _checked(time, vout, en, phi)
    half = vdd / 2
    if en[0] >= half:
        raise MeasurementError("EN was high at t = 0, so the output did not start above the upper trip")
    rises = crossings(time, en, half, "rise")
    if not len(rises):
        raise MeasurementError("EN never rose")
    start = rises[0]
    if numpy.any(en[time < start] >= half):
        raise MeasurementError("EN was high before its first rising edge")

    starts = crossings(time, phi, half, "rise")
    starts = starts[starts >= start]
    if len(starts) < pulses:
        raise MeasurementError(f"only {len(starts)} pulses followed EN, of {pulses}")
    if not 1 <= rise_from < pulses:
        raise ValueError("rise_from must lie between the first and the last pulse")

    # Just before each on-time starts, so the ESR step of the pulse itself is not in the sample
    sampled = at(time, vout, starts[[rise_from - 1, pulses - 1]] - 1e-9)
    rise = sampled[1] - sampled[0]
    if rise <= 0:
        raise MeasurementError(f"the output fell {-rise * 1e3:.3f} mV from pulse {rise_from} to pulse {pulses} under load")

    window = (time >= start) & (time <= starts[pulses - 1])
    result = {"valley_v": float(vout[window].min()), "en_rise_us": float(start * 1e6),
              "pulses": int(len(starts)), "rise_mv": float(rise * 1e3)}
    if boost is not None:
        _, boost = _checked(time, boost)
        late = crossings(time, boost, half, "rise")
        late = late[late > starts[1] - 1e-9]
        if len(late):
            raise MeasurementError(f"the boost switch pulsed {len(late)} times after the first cycle of a buck-mode burst")
        result["boost_pulses_late"] = 0
    return result
