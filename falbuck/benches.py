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

DUT = f"""
.include "{ROOT}/spice/external_parts.spice"
.include "{ROOT}/spice/falbuck.spice"
xdut vin lx1 lx2 vout vstor 0 trim3 trim2 trim1 trim0 falbuck
"""

POWER_STAGE = """
xsrc vinsrc vin ext_source
xl lx1 lx2 ext_inductor
xd1 0 lx1 ext_schottky
xd2 lx2 vout ext_schottky
"""


def trim_sources(code, high):
    """TRIM[3:0] at VSTOR levels through 10 kohm, as a register output would drive them."""
    lines = []
    for index, level in zip((3, 2, 1, 0), trim.bits(code)):
        lines.append(f"vtrim{index} trimsrc{index} 0 {high if level else 0}")
        lines.append(f"rtrim{index} trimsrc{index} trim{index} 10k")
    return "\n".join(lines)


def settled_vref(environment, name, vstor, code, temp, vin=0.6):
    """VREF of the idle macro, output held above the upper trip, averaged after settling."""
    body = "\n".join([
        DUT, POWER_STAGE, trim_sources(code, vstor),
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
    window_us = 20 * 1.95 * 1.25
    body = "\n".join([
        DUT, POWER_STAGE, trim_sources(code, environment.vdd),
        f"vstor vstor 0 {environment.vdd}",
        f"vinsrc vinsrc 0 {vin}",
        "xc vout 0 ext_cout",
        f"iload vout 0 {LOAD_A}",
        f".ic v(vout)={PRECHARGE_V} v(xc.m)={PRECHARGE_V}",
        ".control",
        "save v(vout) v(xdut.en) v(xdut.phi) v(xdut.gb) v(xdut.vref)",
        f"stop when v(xdut.en) > {half}",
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
    sim.run(environment, "valley", sim.deck(environment, "valley", body))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="falbuck command benches, run by signoff")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("vref", help="production trim, then VREF at the corner")
    valley = commands.add_parser("valley", help="production trim, then the output valley from a precharged output")
    valley.add_argument("--vin", type=float, required=True)
    valley.add_argument("--buck", action="store_true", help="fail if the boost switch pulses after the first cycle")
    args = parser.parse_args(argv)
    try:
        environment = sim.Environment()
        if args.bench == "vref":
            vref_bench(environment)
        else:
            valley_bench(environment, args.vin, args.buck)
    except (SimulationError, MeasurementError, trim.TrimError, trim.TrimRejected) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
