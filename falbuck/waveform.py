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


def on_times(time, phi, vdd):
    """Widths of the whole pulses of PHI, each from its rise through half of vdd to the next fall."""
    time, phi = _checked(time, phi)
    rises, falls = crossings(time, phi, vdd / 2, "rise"), crossings(time, phi, vdd / 2, "fall")
    if not len(rises):
        raise MeasurementError("PHI never rose")
    falls = falls[falls > rises[0]]
    count = len(falls)
    if count < len(rises) - 1 or count > len(rises) or numpy.any(falls[:-1] > rises[1:count]):
        raise MeasurementError("PHI's edges do not pair up into pulses")
    return falls - rises[:count]


def _first_rise(time, en, half, trip):
    """EN's first rise, in a run whose output started above the given trip with EN low."""
    if en[0] >= half:
        raise MeasurementError(f"EN was high at t = 0, so the output did not start above the {trip} trip")
    rises = crossings(time, en, half, "rise")
    if not len(rises):
        raise MeasurementError("EN never rose")
    return rises[0]


def valley(time, vout, en, phi, vdd, pulses=20, rise_from=5, boost=None):
    """The output valley of a burst that starts from a precharged output.

    EN must be low at t = 0 and then rise, and PHI must pulse at least `pulses` times after it.
    The output, sampled at the start of each on-time, must rise from pulse `rise_from` to pulse
    `pulses`: a stage that can't carry the load would still show a good valley for a while.
    With boost given (a buck-mode run), the boost gate may pulse only in the first cycle.
    """
    time, vout, en, phi = _checked(time, vout, en, phi)
    half = vdd / 2
    start = _first_rise(time, en, half, "upper")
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


def burst_charge(time, vout, en, phi, vdd, capacitance, first=5, least=20):
    """Net current into the output capacitor during the first burst, from the slope of the output
    sampled just before each on-time, pulse `first` to the last pulse of the burst.

    EN must be low at t = 0 and then rise, and the burst must hold at least `least` pulses. A burst
    that is still running at the end of the run counts up to its last pulse. A negative figure is a
    stage that can't carry the load, and is returned as such.
    """
    time, vout, en, phi = _checked(time, vout, en, phi)
    half = vdd / 2
    start = _first_rise(time, en, half, "lower")
    falls = crossings(time, en, half, "fall")
    end = falls[falls > start][0] if numpy.any(falls > start) else time[-1]

    starts = crossings(time, phi, half, "rise")
    starts = starts[(starts >= start) & (starts < end)]
    if len(starts) < least:
        raise MeasurementError(f"only {len(starts)} pulses in the burst, of {least}")
    if not 1 <= first <= least - 2:
        raise ValueError("first must leave at least three pulses to fit")

    # Just before each on-time starts, so the ESR step of the pulse itself is not in the sample
    moments = starts[first - 1:]
    slope = numpy.polyfit(moments, at(time, vout, moments - 1e-9), 1)[0]
    return {"net_a": float(slope * capacitance), "pulses": int(len(starts)), "en_rise_us": float(start * 1e6),
            "ended": bool(end < time[-1])}


def bursts(time, en, vdd, open_end=False):
    """(start, end) of each burst: EN high. EN must start low, and end low unless open_end lets
    the run stop inside its last burst, which then ends at the end of the run."""
    time, en = _checked(time, en)
    half = vdd / 2
    if en[0] >= half:
        raise MeasurementError("EN was high at t = 0, so the output did not start above the upper trip")
    if en[-1] >= half and not open_end:
        raise MeasurementError("the run ended inside a burst")
    starts, ends = crossings(time, en, half, "rise"), crossings(time, en, half, "fall")
    if en[-1] >= half:
        ends = numpy.append(ends, time[-1])
    if len(starts) != len(ends) or numpy.any(ends <= starts):
        raise MeasurementError("EN edges do not pair up into bursts")
    return list(zip(starts, ends))


def mode_sweep(time, vout, en, phi, boost, vin, vdd, levels, last_pulses=6):
    """The valley of each burst while VIN steps through `levels`, one burst a level.

    Each burst must run at its own level, and every pulse after its first must be buck-boost
    (boost pulses) below 2.2 V in and buck (none) above. The run may stop inside the last
    burst once it has had last_pulses pulses, which is past its valley.
    """
    time, vout, en, phi, boost, vin = _checked(time, vout, en, phi, boost, vin)
    found = bursts(time, en, vdd, open_end=True)
    if len(found) != len(levels):
        raise MeasurementError(f"{len(found)} bursts for {len(levels)} input levels")
    half = vdd / 2
    starts, boosts = crossings(time, phi, half, "rise"), crossings(time, boost, half, "rise")
    valleys, modes = [], []
    for (start, end), level in zip(found, levels):
        seen = at(time, vin, start)[0]
        if abs(seen - level) > 0.05:
            raise MeasurementError(f"the burst at {start * 1e6:.1f} us ran at {seen:.3f} V in, not {level} V")
        pulses = starts[(starts >= start) & (starts <= end + 1e-6)]
        if len(pulses) < 2:
            raise MeasurementError(f"the burst at {start * 1e6:.1f} us had {len(pulses)} pulses")
        if end == time[-1] and len(pulses) < last_pulses:
            raise MeasurementError(f"the run stopped {len(pulses)} pulses into its last burst, before its valley")
        late = boosts[(boosts > pulses[1] - 1e-9) & (boosts <= end + 1e-6)]
        buck = level > 2.2
        if buck and len(late):
            raise MeasurementError(f"the boost switch pulsed in the buck burst at {level} V in")
        if not buck and not len(late):
            raise MeasurementError(f"the boost switch never pulsed in the buck-boost burst at {level} V in")
        modes.append("buck" if buck else "buck-boost")
        valleys.append(float(vout[(time >= start) & (time <= end)].min()))
    return valleys, modes


def start_from_empty(time, vout, bias_ok, phi, vdd, least_pulses=20):
    """Power-up with the output at 0 V: nothing may pulse before BIAS_OK, then pulses must start and the output rise."""
    time, vout, bias_ok, phi = _checked(time, vout, bias_ok, phi)
    half = vdd / 2
    ready = crossings(time, bias_ok, half, "rise")
    if not len(ready):
        raise MeasurementError("BIAS_OK never rose")
    # BIAS_OK rises in a few ns and PHI follows within the same step, so PHI must only
    # stay low while BIAS_OK is still clearly low
    leaving = crossings(time, bias_ok, 0.1 * vdd, "rise")
    if not len(leaving):
        raise MeasurementError("BIAS_OK did not start low")
    leaving = leaving[0]
    early = crossings(time, phi, half, "rise")
    if numpy.any(early < leaving) or phi[0] >= half:
        raise MeasurementError("the oscillator pulsed while BIAS_OK was low")
    pulses = early[early >= leaving]
    if len(pulses) < least_pulses:
        raise MeasurementError(f"only {len(pulses)} pulses after BIAS_OK, of at least {least_pulses}")
    rise = vout[-1] - at(time, vout, ready[0])[0]
    if rise <= 0:
        raise MeasurementError("the output did not rise after BIAS_OK")
    return {"pulses": int(len(pulses)), "vout_rise_mv": float(rise * 1e3), "bias_ok_us": float(ready[0] * 1e6)}


def burst_ends(time, en, phi, run, vdd, tolerance=0.9):
    """How bursts end. RUN must clear only at the fall of PHI, and no on-time may be cut short.

    Returns the number of burst ends where EN fell inside an on-time, and the shortest on-time
    as a share of the median one.
    """
    time, en, phi, run = _checked(time, en, phi, run)
    half = vdd / 2
    rises, falls = crossings(time, phi, half, "rise"), crossings(time, phi, half, "fall")
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises), len(falls))
    if count < 3:
        raise MeasurementError(f"only {count} whole pulses in the run")
    widths = falls[:count] - rises[:count]
    shortest = float(widths.min() / numpy.median(widths))
    if shortest < tolerance:
        raise MeasurementError(f"an on-time was cut to {shortest:.2f} of the median: a runt pulse")
    inside = 0
    ends = crossings(time, run, half, "fall")
    en_falls = crossings(time, en, half, "fall")
    if not len(ends):
        raise MeasurementError("RUN never cleared")
    for end in ends:
        nearest = falls[numpy.argmin(abs(falls - end))] if len(falls) else numpy.inf
        if not 0 <= end - nearest < 100e-9:
            raise MeasurementError(f"RUN cleared at {end * 1e6:.3f} us, not at the end of an on-time")
        before = en_falls[en_falls < end]
        if not len(before):
            raise MeasurementError(f"RUN cleared at {end * 1e6:.3f} us with EN high")
        if at(time, phi, before[-1])[0] >= half:
            inside += 1
    return {"ends": len(ends), "en_fall_in_on_time": inside, "shortest_on_time_share": shortest}


def unexplained_changes(time, state, sets, resets, vdd, window=50e-9):
    """Edges of a static latch's output that none of its inputs allowed.

    The output of a NAND latch rises only while one of its own gate's other inputs (sets) is
    falling or low, and falls only while one of the other gate's inputs (resets) is. Each edge of
    state must find such an input a fifth of vdd or more below the rail at some time point within
    window before it. A slow input edge can flip a NAND while that input is still above half, but
    no input within a fifth of vdd of the rail turns its PMOS on. Returns the times of the edges
    that find none: a latch flipped by the simulator with its inputs steady.
    """
    time, state, *inputs = _checked(time, state, *sets, *resets)
    half = vdd / 2
    lows = [value < 0.8 * vdd for value in inputs]
    set_lows, reset_lows = lows[:len(sets)], lows[len(sets):]
    if not set_lows or not reset_lows:
        raise ValueError("a latch needs at least one set and one reset input")
    found = []
    for edge, allowed in (("rise", set_lows), ("fall", reset_lows)):
        for moment in crossings(time, state, half, edge):
            near = (time >= moment - window) & (time <= moment + 1e-12)
            # the time point just after the crossing belongs to it too
            near[numpy.searchsorted(time, moment)] = True
            if not any(numpy.any(low[near]) for low in allowed):
                found.append(float(moment))
    return sorted(found)


def trips(time, fb, vref, en, vdd, delay_from, lead=2e-6):
    """Comparator trips on a triangle at FB, then its delay on a falling ramp that starts at delay_from.

    EN must start low, rise once on the way down (lower trip), fall once on the way up (upper trip),
    and rise once more on the ramp after delay_from. FB is read lead before each edge, because the
    edge itself kicks FB. The delay runs from FB crossing VREF on the ramp to EN's rise.
    """
    time, fb, vref, en = _checked(time, fb, vref, en)
    half = vdd / 2
    if en[0] >= half:
        raise MeasurementError("EN was high at t = 0")
    rises, falls = crossings(time, en, half, "rise"), crossings(time, en, half, "fall")
    if len(rises) != 2 or len(falls) != 1:
        raise MeasurementError(f"EN rose {len(rises)} times and fell {len(falls)} times, not twice and once")
    if not rises[0] < falls[0] < delay_from < rises[1]:
        raise MeasurementError("EN's edges are out of order on the triangle")
    low, high = at(time, fb, [rises[0] - lead, falls[0] - lead])
    reference = at(time, vref, rises[0] - lead)[0]
    ramp = time >= delay_from
    cross = crossings(time[ramp], (fb - vref)[ramp], 0.0, "fall")
    if not len(cross) or cross[0] >= rises[1]:
        raise MeasurementError("FB did not cross VREF on the ramp before EN rose")
    return {"hysteresis_mv": (high - low) * 1e3, "lower_trip_offset_mv": (low - reference) * 1e3,
            "delay_us": (rises[1] - cross[0]) * 1e6}


def settling(time, values, share, final_from):
    """When values last entered, and then stayed inside, share of their final value around it.

    The final value is the mean from final_from to the end; the mean over the same length just
    before must agree with it to a fortieth of the band, or the run was too short to settle.
    """
    time, values = _checked(time, values)
    tail = time >= final_from
    length = time[-1] - final_from
    before = (time >= final_from - length) & ~tail
    if length <= 0 or not numpy.any(tail) or not numpy.any(before):
        raise MeasurementError("the run is too short for its final window")
    final = float(numpy.mean(values[tail]))
    band = share * abs(final)
    if abs(numpy.mean(values[before]) - final) > band / 40:
        raise MeasurementError("the value was still moving at the end of the run")
    outside = numpy.nonzero(abs(values - final) > band)[0]
    if not len(outside):
        settle = float(time[0])
    elif time[outside[-1]] >= final_from:
        raise MeasurementError("the value left its band inside the final window")
    else:
        settle = float(time[outside[-1] + 1])
    return {"settle_s": settle, "final": final, "overshoot": float(values.max() - final)}
