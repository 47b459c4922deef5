"""Runs ngspice for the command benches and reads back what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

# Lines that make a run worthless. A stop on a breakpoint prints "simulation interrupted", which is wanted.
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"singular matrix|no such vector|unable to open|too (few|many) parameters|could not find a valid modelname|"
                   r"(ic|nodeset) on non-existent node")


class SimulationError(Exception):
    pass


class Environment:
    """What signoff tells a command bench: the corner, its model header, the cell netlists and the run folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")


def step_cap(gates, step_ns=2):
    """Bench clock that forces a time point at least every step_ns while any gate node is above 0.3 V.

    Quiet stretches then keep their long steps, while a burst runs at the small step that
    keeps the latches honest. The clock reads the gates through XSPICE inputs, which draw
    no current, and drives only its own resistor. A step_ns of 0 leaves the step to ngspice.
    """
    if step_ns <= 0:
        return ""
    period_ns = 4 * step_ns
    lines = [f".model step_clock d_osc(cntl_array=[0 0.2 0.3 10] freq_array=[1e3 1e3 {1e3 / period_ns:g}e6 {1e3 / period_ns:g}e6] "
             "duty_cycle=0.5 init_phase=0)",
             f".model step_dac dac_bridge(out_low=0 out_high=1 t_rise={step_ns}n t_fall={step_ns}n)"]
    for index, gate in enumerate(gates):
        lines += [f"astepclk{index} {gate} stepclk{index} step_clock",
                  f"astepdac{index} [stepclk{index}] [stepnode{index}] step_dac",
                  f"rstep{index} stepnode{index} 0 1meg"]
    return "\n".join(lines)


def deck(environment, title, body, temp=None):
    """A whole deck: models and cells from signoff, then the body. temp overrides the corner's temperature."""
    lines = [f"* {title}", f'.include "{environment.header}"', f'.include "{environment.netlist}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(environment, name, text, minutes=40):
    """Run one deck in the bench's folder; return its log. Raises SimulationError on any failure."""
    folder = environment.folder
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {log}")
    if bad := FATAL.search(output):
        raise SimulationError(f"{name}: ngspice said '{bad.group(0).strip()}'; see {log}")
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", output))
    if not temperatures:
        raise SimulationError(f"{name}: no analysis ran; see {log}")
    return output


def require_operating_point(log, name):
    """A failed operating point silently becomes a transient one, which leaves latches and bias wherever it stopped."""
    if "Transient op started" in log:
        raise SimulationError(f"{name}: the operating point did not converge, and ngspice fell back to a transient op")


def analysis_temperature(log):
    values = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(values) != 1:
        raise SimulationError(f"the log names {len(values)} temperatures")
    return values.pop()


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path}: rows do not match its header of {len(header)} columns")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SimulationError(f"{path} has a line that is not numbers") from None
    lowered = [word.lower() for word in header]
    table = {}
    for name in names:
        if name.lower() not in lowered:
            raise SimulationError(f"{path} has no column {name} (only {', '.join(header)})")
        table[name] = data[:, lowered.index(name.lower())]
    if numpy.any(numpy.diff(table[names[0]]) < 0):
        raise SimulationError(f"{path}: {names[0]} is not monotonic")
    return table
