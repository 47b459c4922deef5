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
HOLD_V = 1.60
CYCLE_US = 1.95

DUT = f"""
.include "{ROOT}/spice/external_parts.spice"
.include "{ROOT}/spice/falbuck.spice"
xdut vin lx1 lx2 vout vstor 0 trim3 trim2 trim1 trim0 falbuck
"""

# Starting guesses for the bias core, for decks that begin at an operating point. Without them
# Newton's method fails on some mismatch draws, and ngspice's transient fallback can leave the
# latches anywhere. A power-up deck (uic) must not have them: ngspice then starts from them.
OP_GUESS = """
.nodeset v(xdut.xcore.xbias.pg)=1.45 v(xdut.xcore.xbias.ng)=1.33 v(xdut.xcore.iptat)=1.2 v(xdut.vref)=1.2
"""

POWER_STAGE = """
xsrc vinsrc vin ext_source
xl lx1 lx2 ext_inductor
xd1 0 lx1 ext_schottky
xd2 lx2 vout ext_schottky
"""


def precharged_output(volts, release_us=1):
    """The output capacitor, charged from a bench supply through a relay that opens after release_us.

    ngspice's operating point fails with .ic on the output and a load, and then starts from an
    empty output, so the bench holds the output with a real source through the operating point.
    """
    return "\n".join([
        "xc vout 0 ext_cout",
        f"vprecharge prechargesrc 0 {volts}",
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


def settled_vref(environment, name, vstor, code, temp, vin=0.6):
    """VREF of the idle macro, output held above the upper trip, averaged after settling."""
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, vstor),
        f"vstor vstor 0 {vstor}",
        f"vinsrc vinsrc 0 {vin}",
        f"vhold vout 0 {HOLD_V}",
        ".control",
        "save v(xdut.vref) v(xdut.bias_ok)",
        "tran 1u 400u 0 5u",
        "meas tran vref_early avg v(xdut.vref) from=200u to=250u",
        "meas tran vref_late avg v(xdut.vref) from=350u to=400u",
        "meas tran bias_ok_min min v(xdut.bias_ok) from=200u to=400u",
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


def production_trim(environment):
    """The code that the production procedure gives this part."""
    measured = settled_vref(environment, "trim", TEST_VSTOR, trim.MEASURED_CODE, TEST_TEMP)
    code = trim.trim_code(measured)
    print(f"trim_vref_v = {measured:.6f}")
    print(f"trim_code = {code}")
    return code


def vref_bench(environment):
    code = production_trim(environment)
    value = settled_vref(environment, "vref", environment.vdd, code, None)
    print(f"vref_v = {value:.6f}")


def valley_bench(environment, vin, buck):
    code = production_trim(environment)
    half = environment.vdd / 2
    window_us = 20 * CYCLE_US * 1.25
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {LOAD_A}",
        ".control",
        "save v(vout) v(xdut.en) v(xdut.phi) v(xdut.gb) v(xdut.vref)",
        f"stop when v(xdut.en) > {half}",
        f"stop when v(xdut.phi) > {half}",
        "tran 1u 3m 0 1u",
        f"let stop_at = time[length(time) - 1] + {window_us}u",
        "delete all",
        "stop when time > $&stop_at",
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata valley.dat v(vout) v(xdut.en) v(xdut.phi) v(xdut.gb) v(xdut.vref)",
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "valley", sim.deck(environment, "valley", body)), "valley")
    names = ["time", "v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "v(xdut.vref)"]
    table = sim.read_table(environment.folder / "valley.dat", names)
    time = table["time"]
    vref = table["v(xdut.vref)"]
    settled = vref[time <= 50e-6]
    if abs(settled.max() - settled.min()) > 2e-3 or not 1.1 < vref[0] < 1.3:
        raise MeasurementError("VREF was not settled at the start of the run")
    result = waveform.valley(time, table["v(vout)"], table["v(xdut.en)"], table["v(xdut.phi)"], environment.vdd,
                             boost=table["v(xdut.gb)"] if buck else None)
    for key in ("rise_mv", "pulses", "en_rise_us"):
        print(f"{key} = {result[key]:.6g}")
    print(f"vref_v = {numpy.mean(vref[time <= 50e-6]):.6f}")
    print(f"valley_v = {result['valley_v']:.6f}")


def mode_sweep_bench(environment, levels=(2.10, 2.60, 2.10), edge_us=2, delay_us=20, last_pulses=4):
    """One burst at each input level. VIN moves between bursts, 20 us after EN falls, with a 2 us edge.

    The run stops last_pulses pulses into the last burst, past its valley, to keep it short.
    """
    code = production_trim(environment)
    half = environment.vdd / 2
    control = ["save v(vout) v(xdut.en) v(xdut.phi) v(xdut.gb) v(vin)",
               f"stop when v(xdut.en) > {half}",
               "tran 1u 4m 0 1u"]
    corners = [0, levels[0]]
    for index, level in enumerate(levels[:-1]):
        control += ["delete all", f"stop when v(xdut.en) < {half}", "resume",
                    f"let step{index} = time[length(time) - 1] + {delay_us}u",
                    f"let edge{index} = step{index} + {edge_us}u"]
        corners += [f"$&step{index}", level, f"$&edge{index}", levels[index + 1]]
        control += ["alter @vinsrc[pwl] = [ " + " ".join(map(str, corners + [1, levels[index + 1]])) + " ]",
                    "delete all", f"stop when v(xdut.en) > {half}", "resume"]
    control += [f"let finish = time[length(time) - 1] + {last_pulses * CYCLE_US}u", "delete all", "stop when time > $&finish",
                "resume", "set wr_singlescale", "set wr_vecnames",
                "wrdata sweep.dat v(vout) v(xdut.en) v(xdut.phi) v(xdut.gb) v(vin)"]
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 pwl(0 {levels[0]} 1 {levels[0]})",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {LOAD_A}",
        ".control", *control, ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "sweep", sim.deck(environment, "sweep", body)), "sweep")
    names = ["time", "v(vout)", "v(xdut.en)", "v(xdut.phi)", "v(xdut.gb)", "v(vin)"]
    table = sim.read_table(environment.folder / "sweep.dat", names)
    valleys, modes = waveform.mode_sweep(table["time"], table["v(vout)"], table["v(xdut.en)"], table["v(xdut.phi)"],
                                         table["v(xdut.gb)"], table["v(vin)"], environment.vdd, levels,
                                         last_pulses=last_pulses - 1)
    for level, mode, value in zip(levels, modes, valleys):
        print(f"* burst at {level} V in, {mode}: valley {value:.6f} V")
        print(f"valley_v = {value:.6f}")


def start_empty_bench(environment, vin=0.6, window_us=60):
    """VSTOR ramps up with the output at 0 V and a 1.5 kohm load. The configuration register
    is not valid yet at power-up, so the macro starts at the default code 1000."""
    half = environment.vdd / 2
    body = "\n".join([
        DUT, POWER_STAGE, trim_ties(trim.MEASURED_CODE),
        f"vstorsrc vstorsrc 0 pwl(0 0 100u {environment.vdd})",
        "rstor vstorsrc vstor 1",
        f"vinsrc vinsrc 0 {vin}",
        "xc vout 0 ext_cout",
        "rload vout 0 1.5k",
        ".ic v(vout)=0 v(xc.m)=0",
        ".control",
        "save v(vout) v(xdut.bias_ok) v(xdut.phi)",
        f"stop when v(xdut.bias_ok) > {half}",
        "tran 1u 5m 0 1u uic",
        f"let finish = time[length(time) - 1] + {window_us}u",
        "delete all",
        "stop when time > $&finish",
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata empty.dat v(vout) v(xdut.bias_ok) v(xdut.phi)",
        ".endc",
    ])
    sim.run(environment, "empty", sim.deck(environment, "empty", body))
    names = ["time", "v(vout)", "v(xdut.bias_ok)", "v(xdut.phi)"]
    table = sim.read_table(environment.folder / "empty.dat", names)
    result = waveform.start_from_empty(table["time"], table["v(vout)"], table["v(xdut.bias_ok)"], table["v(xdut.phi)"],
                                       environment.vdd)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


def burst_end_bench(environment, vin=2.1, load_a=5e-3, stop_us=500):
    """Many burst ends at a heavy load, so EN falls at every phase of the cycle. Mid code 1000."""
    body = "\n".join([
        DUT, OP_GUESS, POWER_STAGE, trim_sources(trim.MEASURED_CODE, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        precharged_output(PRECHARGE_V),
        f"iload vout 0 {load_a}",
        ".control",
        "save v(xdut.en) v(xdut.phi) v(xdut.run)",
        f"tran 1u {stop_us}u 0 1u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ends.dat v(xdut.en) v(xdut.phi) v(xdut.run)",
        ".endc",
    ])
    sim.require_operating_point(sim.run(environment, "ends", sim.deck(environment, "ends", body)), "ends")
    names = ["time", "v(xdut.en)", "v(xdut.phi)", "v(xdut.run)"]
    table = sim.read_table(environment.folder / "ends.dat", names)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="falbuck command benches, run by signoff")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("vref", help="production trim, then VREF at the corner")
    valley = commands.add_parser("valley", help="production trim, then the output valley from a precharged output")
    valley.add_argument("--vin", type=float, required=True)
    valley.add_argument("--buck", action="store_true", help="fail if the boost switch pulses after the first cycle")
    commands.add_parser("start_empty", help="power-up with the output at 0 V: pulses must start and the output rise")
    commands.add_parser("burst_ends", help="review run: EN falling inside an on-time ends the burst cleanly")
    commands.add_parser("powerup_latches", help="review run: no switch conducts before BIAS_OK with every latch forced on")
    commands.add_parser("mode_sweep", help="production trim, then VIN steps 2.10, 2.60, 2.10 V with one burst at each")
    args = parser.parse_args(argv)
    try:
        environment = sim.Environment()
        if args.bench == "vref":
            vref_bench(environment)
        elif args.bench == "start_empty":
            start_empty_bench(environment)
        elif args.bench == "burst_ends":
            burst_end_bench(environment)
        elif args.bench == "powerup_latches":
            powerup_latch_bench(environment)
        elif args.bench == "mode_sweep":
            mode_sweep_bench(environment)
        else:
            valley_bench(environment, args.vin, args.buck)
    except (SimulationError, MeasurementError, trim.TrimError, trim.TrimRejected) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
