"""Command benches: the production trim at 27 C, then the measurement at the corner.

The trim run and the measurement run share one netlist of the macro, instance for instance,
so a mismatch sample draws the same devices in both, as a part does on the tester and in use.
"""

import argparse
import sys

import numpy

from . import sim, trim, waveform
from .sim import ROOT, SimulationError
from .waveform import MeasurementError

TEST_VSTOR = 2.9
TEST_TEMP = 27
PRECHARGE_V = 1.58
LOAD_A = 1e-3
# ext_cout of spice/external_parts.spice
OUTPUT_F = 10e-6
HOLD_V = 1.60
CYCLE_US = 2.24
HYST_STEP_NS = 50

# Longest time step while EN or RUN is high. Latches flipped and on-times came out 8 % short at
# the steps ngspice picks by itself; this cap gave on-times within 0.04 % of a 2 ns cap
# (doc/notes/bench-time-step.md).
STEP_NS = 20

# Longest time step in a burst of the valley and charge benches. At 20 ns the STARTED and mode latches
# flipped together in the first on-time of valley_bb at fast_hot, and the limit latch was set
# inside a burst at 0.5 V in, with their inputs steady.
BURST_STEP_NS = 5

# Nodes that hold the step at STEP_NS while above 0.3 V. The comparator's second stage (OUT2) would
# catch the approach to EN's edge too, but it sits above 0.3 V through most of the gap between
# bursts, and a valley run with it took over 25 minutes.
STEP_GATES = ["xdut.en", "xdut.run"]

# Longest time step of a switching run between bursts. A latch also flipped after a 0.78 us step
# in a quiet stretch, at the point where EN first began to move.
QUIET_STEP_NS = 100

# Static latches of the control logic: the output, the active-low inputs of its own gate through
# which it may rise, and those of the other gate through which it may fall. A "~" marks an
# active-high input, and ":half" an input that counts only once it is past half the supply.
# The limit comparator's second stages (TBB, TBK) are there because the solver has set the limit
# latch at a true limit trip inside one step of about 1 ns, with ILIM and LSETB steady at both ends.
LATCHES = {
    "RUN": ("xdut.run", ["xdut.xlogic.preb", "xdut.xlogic.f2"], ["xdut.bias_ok", "xdut.xlogic.f3"]),
    "STARTED": ("xdut.xlogic.started", ["xdut.xlogic.ssetb"], ["xdut.run"]),
    "mode": ("xdut.mode", ["xdut.xlogic.msetb", "xdut.bias_ok"], ["xdut.xlogic.mresetb"]),
    "limit": ("xdut.xlogic.lim", ["xdut.xlogic.lsetb", "~xdut.ilim", "xdut.xilim.tbb:half", "xdut.xilim.tbk:half"],
              ["xdut.xlogic.phid", "xdut.bias_ok"]),
}

# The tester's meter on VREF_TEST (100 Gohm in parallel with 10 pF), with TEST_EN low in use and
# raised only for the production trim reading
TESTER = """
vtesten test_en 0 0
rmeter vref_test 0 100G
cmeter vref_test 0 10p
"""

DUT = f"""
.include "{ROOT}/spice/external_parts.spice"
.include "{ROOT}/spice/falbuck.spice"
xdut vin lx1 lx2 vout vstor 0 trim3 trim2 trim1 trim0 test_en vref_test falbuck
{TESTER.strip()}
"""

# The regulation core alone, loaded as in the macro: EN and BIAS_OK drive the control logic,
# and VREF reaches the oscillator's buffer through about 30 fF of wire and gate
CORE = f"""
.include "{ROOT}/spice/reg_core.spice"
xdut vstor 0 vout trim3 trim2 trim1 trim0 vref en bias_ok test_en vref_test reg_core
{TESTER.strip()}
xlogic vstor 0 en bias_ok 0 0 0 run mode on onbb ctrl_logic
cvref vref 0 30f
"""

# Starting guesses for the bias core, for decks that begin at an operating point. Without them
# Newton's method fails on some mismatch draws, and ngspice's transient fallback can leave the
# latches anywhere. A power-up deck (uic) must not have them: ngspice then starts from them.
OP_GUESS = """
.nodeset v(xdut.xcore.xbias.pg)=1.45 v(xdut.xcore.xbias.ng)=1.33 v(xdut.xcore.iptat)=1.2 v(xdut.vref)=1.2
"""
CORE_GUESS = """
.nodeset v(xdut.xbias.pg)=1.45 v(xdut.xbias.ng)=1.33 v(xdut.iptat)=1.2 v(vref)=1.2
"""

POWER_STAGE = """
xsrc vinsrc vin ext_source
vsense lx1 lxs 0
xl lxs lx2 ext_inductor
xd1 0 lx1 ext_schottky
xd2 lx2 vout ext_schottky
"""


def precharged_output(volts, release_us=1, hold_v=None):
    """The output capacitor, charged from a bench supply through a relay that opens after release_us.

    ngspice's operating point fails with .ic on the output and a load, and then starts from an
    empty output, so the bench holds the output with a real source through the operating point.
    With hold_v the supply holds that level through the operating point and moves to volts over
    1 us, ending 2 us before the relay opens.
    """
    supply = volts
    if hold_v is not None:
        supply = f"pwl(0 {hold_v} {release_us - 3}u {hold_v} {release_us - 2}u {volts})"
    return "\n".join([
        "xc vout 0 ext_cout",
        f"vprecharge prechargesrc 0 {supply}",
        "sprecharge prechargesrc vout relay 0 precharge_relay",
        f"vrelay relay 0 pwl(0 1 {release_us}u 1 {release_us + 0.1}u 0)",
        ".model precharge_relay sw(vt=0.5 vh=0.1 ron=1m roff=1e15)",
    ])


def trim_sources(code, high):
    """TRIM[3:0] at VSTOR levels through 10 kohm, as a register output would drive them."""
    lines = []
    for index, level in zip((3, 2, 1, 0), trim.bits(code)):
        lines.append(f"vtrim{index} trimsrc{index} 0 {high if level else 0}")
        lines.append(f"rtrim{index} trimsrc{index} trim{index} 10k")
    return "\n".join(lines)


def trim_ties(code):
    """TRIM[3:0] tied through 10 kohm to VSTOR or VSS, so they follow the rail as it comes up."""
    return "\n".join(f"rtrim{index} {'vstor' if level else '0'} trim{index} 10k" for index, level in zip((3, 2, 1, 0), trim.bits(code)))


def settled_vref(environment, name, vstor, code, temp, core=False, test=False):
    """VREF of the idle macro (or of the core alone), output held above the upper trip, averaged after
    settling. With test, TEST_EN is high and VREF is read at VREF_TEST through the tester's meter."""
    if core:
        dut, vref, bias_ok = CORE + CORE_GUESS, "v(vref)", "v(bias_ok)"
    else:
        dut, vref, bias_ok = DUT + OP_GUESS + POWER_STAGE + "vinsrc vinsrc 0 0.6", "v(xdut.vref)", "v(xdut.bias_ok)"
    if test:
        dut = dut.replace("vtesten test_en 0 0", f"vtesten test_en 0 {vstor}")
        vref = "v(vref_test)"
    body = "\n".join([
        dut, trim_sources(code, vstor),
        f"vstor vstor 0 {vstor}",
        f"vhold vout 0 {HOLD_V}",
        ".control",
        f"save {vref} {bias_ok}",
        "tran 1u 400u 0 5u",
        f"meas tran vref_early avg {vref} from=200u to=250u",
        f"meas tran vref_late avg {vref} from=350u to=400u",
        f"meas tran bias_ok_min min {bias_ok} from=200u to=400u",
        "echo result vref_early=$&vref_early vref_late=$&vref_late bias_ok_min=$&bias_ok_min",
        ".endc",
    ])
    log = sim.run(environment, name, sim.deck(environment, name, body, temp))
    sim.require_operating_point(log, name)
    values = result_line(log, name)
    if sim.analysis_temperature(log) != (environment.temp if temp is None else temp):
        raise SimulationError(f"{name} ran at the wrong temperature")
    if values["bias_ok_min"] < vstor / 2:
        raise MeasurementError(f"{name}: BIAS_OK was low, so the bias generator was not running")
    if abs(values["vref_late"] - values["vref_early"]) > 0.5e-3:
        raise MeasurementError(f"{name}: VREF still moved {abs(values['vref_late'] - values['vref_early']) * 1e3:.2f} mV")
    return values["vref_late"]


def record(file, vectors):
    """Control lines that write the vectors, on the simulator's own time points, to file."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {file} {' '.join(vectors)}"]


def latch_vectors():
    return sorted({f"v({latch_node(node)})" for output, sets, resets in LATCHES.values() for node in (output, *sets, *resets)})


def latch_node(input_name):
    return input_name.lstrip("~").removesuffix(":half")


def latch_input(table, node, vdd):
    """An input as the latch check reads it: active low, so an active-high one is inverted, and one
    that counts only past half the supply is squared up at half."""
    values = table[f"v({latch_node(node)})"]
    if node.endswith(":half"):
        values = numpy.where(values < vdd / 2, 0.0, vdd)
    if node.startswith("~"):
        values = vdd - values
    return values


def check_latches(table, vdd):
    """Fail the run if any latch of the control logic changed with its inputs steady."""
    for name, (output, sets, resets) in LATCHES.items():
        found = waveform.unexplained_changes(table["time"], table[f"v({output})"],
                                             [latch_input(table, node, vdd) for node in sets],
                                             [latch_input(table, node, vdd) for node in resets], vdd)
        if found:
            moments = ", ".join(f"{moment * 1e6:.3f}" for moment in found)
            raise MeasurementError(f"the {name} latch changed with its inputs steady at {moments} us: a time-step artefact")


def result_line(log, name):
    """The numbers of the run's 'result' echo line. A measure that failed leaves no number there."""
    lines = [line for line in log.splitlines() if line.startswith("result ")]
    if len(lines) != 1:
        raise SimulationError(f"{name}: the run printed {len(lines)} result lines")
    values = {}
    for word in lines[0].split()[1:]:
        key, _, text = word.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise MeasurementError(f"{name}: {key} has no value ({text!r}): its measure found nothing") from None
    return values


def production_trim(environment, core=False):
    """The code that the production procedure gives this part.

    A bench on the core alone trims the core alone: mismatch is drawn device by device in the
    order of the netlist, so the trim run must instantiate exactly what the measurement does.
    """
    measured = settled_vref(environment, "trim", TEST_VSTOR, trim.MEASURED_CODE, TEST_TEMP, core, test=True)
    code = trim.trim_code(measured)
    print(f"trim_vref_v = {measured:.6f}")
    print(f"trim_code = {code}")
    return code


def vref_bench(environment):
    code = production_trim(environment)
    value = settled_vref(environment, "vref", environment.vdd, code, None)
    print(f"vref_v = {value:.6f}")


def burst_run(environment, name, code, vin, vectors, stops, window, step_ns, minutes=40):
    """Trimmed macro from a precharged output under the 1 mA load: run until every stop condition
    has held once, then for window (ngspice units) more, and return the saved vectors."""
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {LOAD_A}",
        sim.step_cap(STEP_GATES, step_ns),
        ".control",
        f"save {' '.join(vectors)}",
        *(f"stop when {stop}" for stop in stops),
        f"tran 1u 3m 0 {QUIET_STEP_NS}n",
        f"let stop_at = time[length(time) - 1] + {window}",
        "delete all",
        "stop when time > $&stop_at",
        "resume",
        *record(f"{name}.dat", vectors),
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, name, sim.deck(environment, name, body), minutes=minutes), name)
    return sim.read_table(environment.folder / f"{name}.dat", ["time", *vectors])


def valley_bench(environment, vin, buck, step_ns=BURST_STEP_NS):
    code = production_trim(environment)
    half = environment.vdd / 2
    window_us = 20 * CYCLE_US * 1.25
    vectors = ["v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "v(xdut.vref)", *latch_vectors()]
    table = burst_run(environment, "valley", code, vin, vectors, [f"v(xdut.en) > {half}", f"v(xdut.phi) > {half}"],
                      f"{window_us}u", step_ns)
    time = table["time"]
    vref = table["v(xdut.vref)"]
    settled = vref[time <= 50e-6]
    if abs(settled.max() - settled.min()) > 2e-3 or not 1.1 < vref[0] < 1.3:
        raise MeasurementError("VREF was not settled at the start of the run")
    check_latches(table, environment.vdd)
    result = waveform.valley(time, table["v(vout)"], table["v(xdut.en)"], table["v(xdut.phi)"], environment.vdd,
                             boost=table["v(xdut.gb)"] if buck else None)
    for key in ("rise_mv", "pulses", "en_rise_us"):
        print(f"{key} = {result[key]:.6g}")
    on_times = waveform.on_times(time, table["v(xdut.phi)"], environment.vdd)
    print(f"on_time_min_us = {on_times.min() * 1e6:.6g}")
    print(f"on_time_max_us = {on_times.max() * 1e6:.6g}")
    print(f"vref_v = {numpy.mean(vref[time <= 50e-6]):.6f}")
    print(f"valley_v = {result['valley_v']:.6f}")


def released_run(environment, name, vin, vectors, control, step_ns, gates=STEP_GATES, precharge_v=1.505):
    """Trimmed macro under the 1 mA load, its output let go just above the lower trip, so the burst
    starts after about 150 us. Runs to EN's first rise, then through the control lines given, and
    returns the saved vectors with the latches checked.

    Through the operating point the output is held at the valley benches' 1.58 V, where the
    comparator's state is not in doubt. The step is capped at STEP_NS from the start, because the
    approach to the trip is where the valley benches have flipped latches at their longer quiet
    step, and at step_ns while any of the gate nodes is high.
    """
    code = production_trim(environment)
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        precharged_output(precharge_v, release_us=5, hold_v=PRECHARGE_V),
        f"iload vout 0 {LOAD_A}",
        sim.step_cap(gates, step_ns),
        ".options method=gear",
        ".control",
        f"save {' '.join(vectors)}",
        f"stop when v(xdut.en) > {environment.vdd / 2}",
        f"tran 1u 1m 0 {STEP_NS}n",
        *control,
        *record(f"{name}.dat", vectors),
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, name, sim.deck(environment, name, body), minutes=120), name)
    table = sim.read_table(environment.folder / f"{name}.dat", ["time", *vectors])
    check_latches(table, environment.vdd)
    return table


def charge_bench(environment, vin, pulses=30, step_ns=BURST_STEP_NS):
    """Net current into the output during a burst under the 1 mA load."""
    vectors = ["v(vout)", "v(xdut.en)", "v(xdut.phi)", *latch_vectors()]
    control = [f"let stop_at = time[length(time) - 1] + {pulses * CYCLE_US * 1.25}u", "delete all",
               "stop when time > $&stop_at", "resume"]
    table = released_run(environment, "charge", vin, vectors, control, step_ns)
    time, phi = table["time"], table["v(xdut.phi)"]
    result = waveform.burst_charge(time, table["v(vout)"], table["v(xdut.en)"], phi, environment.vdd, OUTPUT_F)
    burst = time >= result["en_rise_us"] * 1e-6
    print(f"net_ua = {result['net_a'] * 1e6:.6g}")
    print(f"pulses = {result['pulses']}")
    print(f"en_rise_us = {result['en_rise_us']:.6g}")
    print(f"on_us = {numpy.median(waveform.on_times(time[burst], phi[burst], environment.vdd)) * 1e6:.6g}")


def limit_bench(environment, vin, step_ns=2):
    """Review run: one burst under the 1 mA load near the mode trip. It counts the on-times that the
    current limit ends and takes the highest inductor current of the burst."""
    from . import pulses

    half = environment.vdd / 2
    vectors = list(dict.fromkeys(["v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.ilim)", "v(xdut.gb)", "i(vsense)",
                                  *latch_vectors()]))
    control = ["delete all", f"stop when v(xdut.en) < {half}", "resume",
               f"let stop_at = time[length(time) - 1] + {2 * CYCLE_US}u", "delete all",
               "stop when time > $&stop_at", "resume"]
    # PHID holds the cap past RUN's fall, until the limit latch has cleared after the last on-time.
    # Without it the latch cleared ahead of PHID in a 6.7 ns step at slow_cold.
    table = released_run(environment, "limit", vin, vectors, control, step_ns, gates=[*STEP_GATES, "xdut.xlogic.phid"])
    time, phi = table["time"], table["v(xdut.phi)"]
    (start, end), *_ = waveform.bursts(time, table["v(xdut.en)"], environment.vdd)
    last = end + CYCLE_US * 1e-6
    peaks = pulses.burst_peaks(time, table["i(vsense)"], phi, environment.vdd, start, last)
    trips = waveform.crossings(time, table["v(xdut.ilim)"], half, "rise")
    boosts = waveform.crossings(time, table["v(xdut.gb)"], half, "rise")
    inside = (time >= start) & (time <= last)
    print(f"pulses = {len(peaks)}")
    print(f"limited_pulses = {numpy.count_nonzero((trips >= start) & (trips <= last))}")
    print(f"boost_pulses = {numpy.count_nonzero((boosts >= start) & (boosts <= last))}")
    print(f"peak_ma = {peaks.max() * 1e3:.6g}")
    print(f"on_us = {numpy.median(waveform.on_times(time[inside], phi[inside], environment.vdd)) * 1e6:.6g}")
    print(f"vout_max_v = {table['v(vout)'][inside].max():.6f}")


def mode_sweep_bench(environment, levels=(2.10, 2.60, 2.10), edge_us=2, delay_us=20, last_pulses=4, step_ns=STEP_NS):
    """One burst at each input level. VIN moves between bursts, 20 us after EN falls, with a 2 us edge.

    The run stops last_pulses pulses into the last burst, past its valley, to keep it short.
    """
    code = production_trim(environment)
    half = environment.vdd / 2
    vectors = ["v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "v(vin)", *latch_vectors()]
    control = [f"save {' '.join(vectors)}",
               f"stop when v(xdut.en) > {half}",
               f"tran 1u 4m 0 {QUIET_STEP_NS}n"]
    corners = [0, levels[0]]
    for index, level in enumerate(levels[:-1]):
        control += ["delete all", f"stop when v(xdut.en) < {half}", "resume",
                    f"let step{index} = time[length(time) - 1] + {delay_us}u",
                    f"let edge{index} = step{index} + {edge_us}u"]
        corners += [f"$&step{index}", level, f"$&edge{index}", levels[index + 1]]
        control += ["alter @vinsrc[pwl] = [ " + " ".join(map(str, corners + [1, levels[index + 1]])) + " ]",
                    "delete all", f"stop when v(xdut.en) > {half}", "resume"]
    control += [f"let finish = time[length(time) - 1] + {last_pulses * CYCLE_US}u", "delete all", "stop when time > $&finish",
                "resume", *record("sweep.dat", vectors)]
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 pwl(0 {levels[0]} 1 {levels[0]})",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {LOAD_A}",
        sim.step_cap(STEP_GATES, step_ns),
        ".control", *control, ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "sweep", sim.deck(environment, "sweep", body)), "sweep")
    table = sim.read_table(environment.folder / "sweep.dat", ["time", *vectors])
    check_latches(table, environment.vdd)
    valleys, modes = waveform.mode_sweep(table["time"], table["v(vout)"], table["v(xdut.en)"], table["v(xdut.phi)"],
                                         table["v(xdut.gb)"], table["v(vin)"], environment.vdd, levels,
                                         last_pulses=last_pulses - 1)
    for level, mode, value in zip(levels, modes, valleys):
        print(f"* burst at {level} V in, {mode}: valley {value:.6f} V")
        print(f"valley_v = {value:.6f}")


def start_empty_bench(environment, vin=0.6, window_us=60, step_ns=STEP_NS):
    """VSTOR ramps up with the output at 0 V and a 1.5 kohm load. The configuration register
    is not valid yet at power-up, so the macro starts at the default code 1000."""
    half = environment.vdd / 2
    vectors = ["v(vout)", "v(xdut.bias_ok)", "v(xdut.phi)", *latch_vectors()]
    body = "\n".join([
        DUT, POWER_STAGE, trim_ties(trim.MEASURED_CODE),
        f"vstorsrc vstorsrc 0 pwl(0 0 100u {environment.vdd})",
        "rstor vstorsrc vstor 1",
        f"vinsrc vinsrc 0 {vin}",
        "xc vout 0 ext_cout",
        "rload vout 0 1.5k",
        ".ic v(vout)=0 v(xc.m)=0",
        sim.step_cap(STEP_GATES, step_ns),
        ".control",
        f"save {' '.join(vectors)}",
        f"stop when v(xdut.bias_ok) > {half}",
        f"tran 1u 5m 0 {QUIET_STEP_NS}n uic",
        f"let finish = time[length(time) - 1] + {window_us}u",
        "delete all",
        "stop when time > $&finish",
        "resume",
        *record("empty.dat", vectors),
        ".endc",
    ])
    sim.run(environment, "empty", sim.deck(environment, "empty", body))
    table = sim.read_table(environment.folder / "empty.dat", ["time", *vectors])
    ready = waveform.crossings(table["time"], table["v(xdut.bias_ok)"], half, "rise")
    if not len(ready):
        raise MeasurementError("BIAS_OK never rose")
    # before BIAS_OK the latches are held by it while VSTOR is still too low to judge levels by
    released = table["time"] >= ready[0]
    check_latches({key: value[released] for key, value in table.items()}, environment.vdd)
    result = waveform.start_from_empty(table["time"], table["v(vout)"], table["v(xdut.bias_ok)"], table["v(xdut.phi)"],
                                       environment.vdd)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


def burst_end_bench(environment, vin=2.1, load_a=5e-3, stop_us=500, step_ns=STEP_NS):
    """Many burst ends at a heavy load, so EN falls at every phase of the cycle. Mid code 1000."""
    vectors = ["v(xdut.en)", "v(xdut.phi)", "v(xdut.run)", *latch_vectors()]
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(trim.MEASURED_CODE, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {load_a}",
        sim.step_cap(STEP_GATES, step_ns),
        ".control",
        f"save {' '.join(vectors)}",
        f"tran 1u {stop_us}u 0 {QUIET_STEP_NS}n",
        *record("ends.dat", vectors),
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "ends", sim.deck(environment, "ends", body)), "ends")
    table = sim.read_table(environment.folder / "ends.dat", ["time", *vectors])
    check_latches(table, environment.vdd)
    result = waveform.burst_ends(table["time"], table["v(xdut.en)"], table["v(xdut.phi)"], table["v(xdut.run)"], environment.vdd)
    if not result["en_fall_in_on_time"]:
        raise MeasurementError(f"EN fell inside an on-time at none of {result['ends']} burst ends, so the case was not run")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


# Latch nodes in the state that would turn switches on: RUN set, the oscillator in an on-time
# (its state is its three timing capacitors, and all empty is the on-time), the limit clear and
# the mode latch in buck-boost (both switches driven)
LATCHES_ON = {"xdut.run": 1, "xdut.xlogic.runb": 0, "xdut.xlogic.lim": 0, "xdut.xlogic.limb": 1,
              "xdut.mode": 0, "xdut.xlogic.modeb": 1, "xdut.xlogic.started": 1, "xdut.xlogic.startedb": 0,
              "xdut.xosc.ramp1": 0, "xdut.xosc.ramp2": 0, "xdut.xosc.ramp3": 0}


def powerup_latch_bench(environment, start_v=1.5, vin=0.6):
    """VSTOR starts at 1.5 V with every latch forced on, then ramps to the corner's supply in 100 us.

    Switch gates and the inductor current are judged until BIAS_OK starts its rise, the last time
    it is below 0.3 VSTOR before it crosses half; the logic answers BIAS_OK from about 0.45 VSTOR.
    """
    half = environment.vdd / 2
    forced = " ".join(f"v({node})={start_v * level}" for node, level in LATCHES_ON.items())
    body = "\n".join([
        DUT, trim_ties(trim.MEASURED_CODE),
        "xsrc vinsrc vin ext_source",
        "vsense lx1 lxs 0",
        "xl lxs lx2 ext_inductor",
        "xd1 0 lx1 ext_schottky",
        "xd2 lx2 vout ext_schottky",
        f"vstorsrc vstorsrc 0 pwl(0 {start_v} 100u {environment.vdd})",
        "rstor vstorsrc vstor 1",
        f"vinsrc vinsrc 0 {vin}",
        "xc vout 0 ext_cout",
        "rload vout 0 1.5k",
        f".ic {forced} v(vout)=1.6 v(xc.m)=1.6",
        ".control",
        "save v(xdut.bias_ok) v(xdut.gb) v(xdut.gtn) v(xdut.gtp) v(vstor) v(vin) i(vsense) v(xdut.run)",
        f"stop when v(xdut.bias_ok) > {half}",
        "tran 10n 20m 0 1u uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata powerup.dat v(xdut.bias_ok) v(xdut.gb) v(xdut.gtn) v(xdut.gtp) v(vstor) v(vin) i(vsense) v(xdut.run)",
        ".endc",
    ])
    sim.run(environment, "powerup", sim.deck(environment, "powerup", body))
    names = ["time", "v(xdut.bias_ok)", "v(xdut.gb)", "v(xdut.gtn)", "v(xdut.gtp)", "v(vstor)", "v(vin)", "i(vsense)", "v(xdut.run)"]
    table = sim.read_table(environment.folder / "powerup.dat", names)
    time, bias_ok = table["time"], table["v(xdut.bias_ok)"]
    ready = waveform.crossings(time, bias_ok, half, "rise")
    if not len(ready):
        raise MeasurementError("BIAS_OK never rose")
    if table["v(xdut.run)"][0] < 0.9 * start_v:
        raise MeasurementError("RUN did not start forced high, so the case was not run")
    low = numpy.nonzero((time < ready[0]) & (bias_ok < 0.3 * environment.vdd))[0]
    if not len(low):
        raise MeasurementError("BIAS_OK was never low")
    before = time <= time[low[-1]]
    # gate drive above the switches' off-state: NMOS gates above VSS, the PMOS gate below its source
    drive = numpy.maximum.reduce([table["v(xdut.gb)"], table["v(xdut.gtn)"], table["v(vin)"] - table["v(xdut.gtp)"]])
    print(f"bias_ok_us = {ready[0] * 1e6:.6g}")
    print(f"vstor_at_bias_ok_v = {waveform.at(time, table['v(vstor)'], ready[0])[0]:.6g}")
    cleared = waveform.crossings(time, table["v(xdut.run)"], 0.1 * start_v, "fall")
    if not len(cleared):
        raise MeasurementError("RUN was never cleared")
    print(f"run_cleared_ns = {cleared[0] * 1e9:.6g}")
    print(f"gate_drive_max_v = {drive[before].max():.6g}")
    print(f"inductor_current_max_ma = {abs(table['i(vsense)'][before]).max() * 1e3:.6g}")


def iq_bench(environment):
    """Controller current from VSTOR while the regulator rests, output held above the upper trip."""
    code = production_trim(environment)
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        "vinsrc vinsrc 0 0.6",
        f"vhold vout 0 {HOLD_V}",
        ".control",
        "save i(vstor) v(xdut.phi) v(xdut.bias_ok) v(xdut.vref)",
        "tran 1u 2m 0 10u",
        "meas tran istor avg i(vstor) from=1m to=2m",
        "meas tran phi_max max v(xdut.phi) from=0 to=2m",
        "meas tran bias_ok_min min v(xdut.bias_ok) from=1m to=2m",
        "echo result istor=$&istor phi_max=$&phi_max bias_ok_min=$&bias_ok_min",
        ".endc",
    ])
    log = sim.run(environment, "iq", sim.deck(environment, "iq", body))
    sim.require_operating_point(log, "iq")
    values = result_line(log, "iq")
    if values["phi_max"] > 0.5 or values["bias_ok_min"] < environment.vdd / 2:
        raise MeasurementError("the regulator switched or its bias was not up, so no idle current is given")
    print(f"vstor_na = {-values['istor'] * 1e9:.6g}")


def hyst_bench(environment):
    """Feedback comparator trips on a slow triangle at the output, FB through the divider.

    The output falls and rises at 0.025 mV/us for the trips, then falls at 0.1 mV/us (0.08 mV/us
    at FB) for the delay. FB is read 2 us before each EN edge, because the edge itself kicks FB
    through the input pair.
    """
    code = production_trim(environment, core=True)
    half = environment.vdd / 2
    body = "\n".join([
        CORE, CORE_GUESS, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        "voutsrc voutsrc 0 pwl(0 1.56 0.2m 1.56 3.4m 1.48 3.6m 1.48 6.8m 1.56 7.0m 1.56 7.8m 1.48 8.0m 1.48)",
        "rout voutsrc vout 20m",
        ".control",
        "save v(xdut.fb) v(vref) v(en)",
        f"tran 1u 8m 0 {HYST_STEP_NS}n",
        *record("hyst.dat", ["v(xdut.fb)", "v(vref)", "v(en)"]),
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "hyst", sim.deck(environment, "hyst", body)), "hyst")
    table = sim.read_table(environment.folder / "hyst.dat", ["time", "v(xdut.fb)", "v(vref)", "v(en)"])
    result = waveform.trips(table["time"], table["v(xdut.fb)"], table["v(vref)"], table["v(en)"], environment.vdd,
                            delay_from=7.0e-3)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


def psrr_bench(environment, ripple_mv=200, period_ns=1000, edge_ns=10, stop_ms=1.6):
    """VREF under a square ripple on VSTOR through 1 ohm, against its quiet value at the operating point.

    The square starts from its mean, so the rippled run sees no supply step at t = 0, and runs for
    five time constants of the slowest filter so that a rectified shift of the core shows.
    """
    code = production_trim(environment, core=True)
    high, low, half_period = environment.vdd + ripple_mv / 2e3, environment.vdd - ripple_mv / 2e3, period_ns / 2
    corners = (f"0 {environment.vdd} {edge_ns / 2}n {high} {half_period - edge_ns / 2}n {high} "
               f"{half_period + edge_ns / 2}n {low} {period_ns - edge_ns / 2}n {low} {period_ns + edge_ns / 2}n {high}")
    body = "\n".join([
        CORE, CORE_GUESS, trim_sources(code, environment.vdd),
        f"vripple ripsrc 0 pwl({corners}) r={edge_ns / 2}n",
        "rripple ripsrc vstor 1",
        f"vhold vout 0 {HOLD_V}",
        ".control",
        "save v(vref) v(en)",
        f"tran 10n {stop_ms}m 0 50n",
        "let quiet = v(vref)[0]",
        "let peak = vecmax(abs(v(vref) - quiet))",
        "let en_max = vecmax(v(en))",
        "echo result quiet=$&quiet peak=$&peak en_max=$&en_max",
        ".endc",
    ])
    log = sim.run(environment, "psrr", sim.deck(environment, "psrr", body))
    sim.require_operating_point(log, "psrr")
    values = result_line(log, "psrr")
    if values["en_max"] > 0.5 or not 1.1 < values["quiet"] < 1.3:
        raise MeasurementError("EN rose, or VREF was not at its operating point, so the comparison is void")
    print(f"vref_disturbance_mv = {values['peak'] * 1e3:.6g}")


def startup_bench(environment, ramp_us=100, stop_ms=5):
    """VREF settling after VSTOR ramps from 0, on a part that holds its trim code through the ramp.

    The trim inputs follow the rail through 10 kohm, as a register on a live core rail would drive
    them. The output is held above its upper trip, so RUN must stay clear.
    """
    code = production_trim(environment, core=True)
    body = "\n".join([
        CORE, trim_ties(code),
        f"vstorsrc vstorsrc 0 pwl(0 0 {ramp_us}u {environment.vdd})",
        "rstor vstorsrc vstor 1",
        f"vhold vout 0 {HOLD_V}",
        ".control",
        "save v(vref) v(bias_ok) v(run)",
        f"tran 1u {stop_ms}m 0 5u uic",
        *record("startup.dat", ["v(vref)", "v(run)"]),
        ".endc",
    ])
    sim.run(environment, "startup", sim.deck(environment, "startup", body))
    table = sim.read_table(environment.folder / "startup.dat", ["time", "v(vref)", "v(run)"])
    result = waveform.settling(table["time"], table["v(vref)"], share=0.01, final_from=stop_ms * 0.96e-3)
    print(f"vref_settle_ms = {result['settle_s'] * 1e3:.6g}")
    print(f"vref_overshoot_mv = {result['overshoot'] * 1e3:.6g}")
    print(f"run_max_v = {table['v(run)'].max():.6g}")


def regulation_bench(environment, vin, window_ms=2.0, step_ns=STEP_NS):
    """Review run: window_ms of bursts under the 1 mA load after EN first rises, from a precharged output."""
    code = production_trim(environment)
    half = environment.vdd / 2
    vectors = ["v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", *latch_vectors()]
    table = burst_run(environment, "regulation", code, vin, vectors, [f"v(xdut.en) > {half}"], f"{window_ms}m", step_ns,
                      minutes=120)
    time, vout = table["time"], table["v(vout)"]
    check_latches(table, environment.vdd)
    spans = waveform.bursts(time, table["v(xdut.en)"], environment.vdd, open_end=True)
    if len(spans) < 2:
        raise MeasurementError(f"EN rose only {len(spans)} times in {window_ms} ms")
    valleys = [vout[(time >= start) & (time <= end)].min() for start, end in spans]
    after = time >= spans[0][0]
    print(f"boost_pulses = {len(waveform.crossings(time, table['v(xdut.gb)'], half, 'rise'))}")
    print(f"bursts = {len(spans)}")
    print(f"pulses = {len(waveform.crossings(time, table['v(xdut.phi)'], half, 'rise'))}")
    print(f"window_ms = {(time[-1] - spans[0][0]) * 1e3:.6g}")
    print(f"valley_min_v = {min(valleys):.6f}")
    print(f"valley_max_v = {max(valleys):.6f}")
    print(f"vout_max_v = {vout[after].max():.6f}")


def mode_step_bench(environment, low=2.10, high=2.60, precharge_v=1.56, step_us=100, edge_us=2, step_ns=2):
    """The first pulse of a burst after VIN has stepped from 2.10 V to 2.60 V since the last burst.

    The mode latch starts in buck-boost (by .ic through the operating point), as a burst at 2.10 V in
    leaves it, and the output starts above its upper trip. VIN steps while the output coasts down.
    """
    from . import pulses

    # VIN never above VSTOR, which is 2.5 V at slow_cold
    high = min(high, environment.vdd)
    code = production_trim(environment)
    half = environment.vdd / 2
    vectors = ["v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "v(xdut.mode)", "v(vin)", "i(vsense)", *latch_vectors()]
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 pwl(0 {low} {step_us}u {low} {step_us + edge_us}u {high})",
        precharged_output(precharge_v),
        f"iload vout 0 {LOAD_A}",
        f".ic v(xdut.mode)=0 v(xdut.xlogic.modeb)={environment.vdd}",
        sim.step_cap(STEP_GATES, step_ns),
        ".control",
        f"save {' '.join(vectors)}",
        f"stop when v(xdut.phi) > {half}",
        # 50 ns at most while the output coasts: at 1 us steps the mode latch came out flipped,
        # with its inputs steady, once the step shrank for the burst
        "tran 1u 1.5m 0 50n",
        f"let finish = time[length(time) - 1] + {1.5 * CYCLE_US}u",
        "delete all",
        "stop when time > $&finish",
        "resume",
        *record("step.dat", vectors),
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "step", sim.deck(environment, "step", body)), "step")
    table = sim.read_table(environment.folder / "step.dat", ["time", *vectors])
    check_latches(table, environment.vdd)
    time, vin = table["time"], table["v(vin)"]
    if table["v(xdut.run)"][0] > half:
        raise MeasurementError("RUN was high at t = 0, so the output did not start above its upper trip")
    starts = waveform.crossings(time, table["v(xdut.run)"], half, "rise")
    if len(starts) != 1:
        raise MeasurementError(f"RUN rose {len(starts)} times, not once")
    start = starts[0]
    if abs(vin[0] - low) > 0.05 or abs(waveform.at(time, vin, start)[0] - high) > 0.05 or start < (step_us + edge_us) * 1e-6:
        raise MeasurementError("VIN did not step from its low to its high level before the burst")
    if waveform.at(time, table["v(xdut.mode)"], start)[0] > half:
        raise MeasurementError("the mode latch was not in buck-boost when the burst started, so the stale-mode case was not run")

    rise, fall = pulses.on_time_after(time, table["v(xdut.phi)"], environment.vdd, start - 0.1e-6)
    stale = pulses.gate_high_time(time, table["v(xdut.gb)"], environment.vdd, rise, fall)
    peak = pulses.first_pulse_peak(time, table["i(vsense)"], table["v(xdut.phi)"], environment.vdd, start - 0.1e-6)
    print(f"stale_mode_us = {stale * 1e6:.6g}")
    print(f"first_on_us = {(fall - rise) * 1e6:.6g}")
    print(f"peak_ma = {peak * 1e3:.6g}")


def powerup_peak_bench(environment, vin=2.5, precharge_v=1.44, window_us=4, step_ns=2):
    """VSTOR ramps up with the output charged below its lower trip, so a burst starts once BIAS_OK
    rises: the peak current of its first pulse. The macro starts at the default code 1000.
    """
    from . import pulses

    half = environment.vdd / 2
    vectors = ["v(vout)", "v(xdut.bias_ok)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "i(vsense)", *latch_vectors()]
    body = "\n".join([
        DUT, POWER_STAGE, trim_ties(trim.MEASURED_CODE),
        f"vstorsrc vstorsrc 0 pwl(0 0 100u {environment.vdd})",
        "rstor vstorsrc vstor 1",
        f"vinsrc vinsrc 0 {vin}",
        "xc vout 0 ext_cout",
        f"iload vout 0 {LOAD_A}",
        f".ic v(vout)={precharge_v} v(xc.m)={precharge_v}",
        sim.step_cap(STEP_GATES, step_ns),
        ".control",
        f"save {' '.join(vectors)}",
        f"stop when v(xdut.bias_ok) > {half}",
        # 50 ns at most until the burst: at 1 us steps the mode latch came out flipped, with its
        # inputs steady, once the step shrank
        "tran 1u 2m 0 50n uic",
        "delete all",
        f"stop when v(xdut.phi) > {half}",
        "resume",
        f"let finish = time[length(time) - 1] + {window_us}u",
        "delete all",
        "stop when time > $&finish",
        "resume",
        *record("powerup.dat", vectors),
        ".endc",
    ])
    sim.run(environment, "powerup", sim.deck(environment, "powerup", body))
    table = sim.read_table(environment.folder / "powerup.dat", ["time", *vectors])
    time = table["time"]
    ready = waveform.crossings(time, table["v(xdut.bias_ok)"], half, "rise")
    if not len(ready):
        raise MeasurementError("BIAS_OK never rose")
    released = time >= ready[0]
    check_latches({key: value[released] for key, value in table.items()}, environment.vdd)
    if numpy.any(waveform.crossings(time, table["v(xdut.phi)"], half, "rise") < ready[0]):
        raise MeasurementError("the oscillator pulsed before BIAS_OK")
    if waveform.at(time, table["v(vout)"], ready[0])[0] > 1.5:
        raise MeasurementError("the output was above its lower trip when BIAS_OK rose")
    rise, fall = pulses.on_time_after(time, table["v(xdut.phi)"], environment.vdd, ready[0])
    boost = pulses.gate_high_time(time, table["v(xdut.gb)"], environment.vdd, rise, fall)
    peak = pulses.first_pulse_peak(time, table["i(vsense)"], table["v(xdut.phi)"], environment.vdd, ready[0])
    print(f"bias_ok_us = {ready[0] * 1e6:.6g}")
    print(f"boost_on_us = {boost * 1e6:.6g}")
    print(f"first_on_us = {(fall - rise) * 1e6:.6g}")
    print(f"peak_ma = {peak * 1e3:.6g}")

def main(argv=None):
    parser = argparse.ArgumentParser(description="falbuck command benches, run by signoff")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("vref", help="production trim, then VREF at the corner")
    commands.add_parser("iq", help="production trim, then the resting controller's current from VSTOR")
    commands.add_parser("hyst", help="production trim of the core, then the comparator's trips on a slow triangle")
    commands.add_parser("psrr", help="production trim of the core, then VREF under a square ripple on VSTOR")
    commands.add_parser("startup", help="production trim of the core, then VREF settling after a VSTOR ramp")
    valley = commands.add_parser("valley", help="production trim, then the output valley from a precharged output")
    valley.add_argument("--vin", type=float, required=True)
    valley.add_argument("--buck", action="store_true", help="fail if the boost switch pulses after the first cycle")
    charge = commands.add_parser("charge", help="production trim, then the net current into the output during a burst")
    charge.add_argument("--vin", type=float, required=True)
    limit = commands.add_parser("limit", help="review run: one burst near the mode trip, the on-times that the limit ends")
    limit.add_argument("--vin", type=float, required=True)
    commands.add_parser("start_empty", help="power-up with the output at 0 V: pulses must start and the output rise")
    commands.add_parser("burst_ends", help="review run: EN falling inside an on-time ends the burst cleanly")
    commands.add_parser("powerup_latches", help="review run: no switch conducts before BIAS_OK with every latch forced on")
    regulation = commands.add_parser("regulation", help="review run: 2 ms of regulation under 1 mA after EN first rises")
    regulation.add_argument("--vin", type=float, required=True)
    commands.add_parser("mode_sweep", help="production trim, then VIN steps 2.10, 2.60, 2.10 V with one burst at each")
    commands.add_parser("mode_step", help="production trim, then the first pulse after VIN steps from 2.10 to 2.60 V between bursts")
    commands.add_parser("powerup_peak", help="the first pulse after power-up at 2.5 V in")
    parser.add_argument("--step-ns", type=float, help="longest time step while EN or RUN is high (default: the bench's own)")
    args = parser.parse_args(argv)
    try:
        environment = sim.Environment()
        step = {} if args.step_ns is None else {"step_ns": args.step_ns}
        simple = {"vref": vref_bench, "iq": iq_bench, "hyst": hyst_bench, "psrr": psrr_bench, "startup": startup_bench}
        if args.bench in simple:
            simple[args.bench](environment)
        elif args.bench == "charge":
            charge_bench(environment, args.vin, **step)
        elif args.bench == "limit":
            limit_bench(environment, args.vin, **step)
        elif args.bench == "start_empty":
            start_empty_bench(environment, **step)
        elif args.bench == "burst_ends":
            burst_end_bench(environment, **step)
        elif args.bench == "powerup_latches":
            powerup_latch_bench(environment)
        elif args.bench == "regulation":
            regulation_bench(environment, args.vin, **step)
        elif args.bench == "mode_sweep":
            mode_sweep_bench(environment, **step)
        elif args.bench == "mode_step":
            mode_step_bench(environment)
        elif args.bench == "powerup_peak":
            powerup_peak_bench(environment)
        else:
            valley_bench(environment, args.vin, args.buck, **step)
    except (SimulationError, MeasurementError, trim.TrimError, trim.TrimRejected) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
