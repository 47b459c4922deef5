"""The measurement part of benches/fbcomp_block_edge.sp, run on EN, OUT2 and FB waveforms with known answers."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fbcomp_block_edge.sp"
VDD = 2.9

# EN edges of the clean case: mid-rail time (us), direction, 0-100 % duration (ns).
# The last edge of each direction is the slower one, so a figure that drops it reads short.
EDGES = [(1500, "rise", 4), (3000, "fall", 1), (4700, "rise", 8), (5300, "fall", 2)]


def en_corners(edges, glitch=None):
    """PWL corners of EN: linear edges between the rails, and optionally a glitch (time in us, peak in V)."""
    corners = [(0.0, 0.0)]
    for moment, direction, width in edges:
        start, end = moment * 1e-6 - width * 0.5e-9, moment * 1e-6 + width * 0.5e-9
        low, high = (0.0, VDD) if direction == "rise" else (VDD, 0.0)
        corners += [(start, low), (end, high)]
    if glitch:
        moment, peak = glitch
        level = 0.0 if sum(1 for edge in edges if edge[0] < moment) % 2 == 0 else VDD
        corners += [(moment * 1e-6 - 5e-9, level), (moment * 1e-6, peak), (moment * 1e-6 + 5e-9, level)]
    corners.sort()
    return corners + [(5600e-6, corners[-1][1])]


def out2_corners(edges, glitch=None):
    """OUT2 moves from its rail to mid-rail over the 20 us before each EN edge or glitch, as the second stage does."""
    corners = [(0.0, VDD)]
    for moment, direction, _ in edges:
        before = VDD if direction == "rise" else 0.0
        corners += [((moment - 20) * 1e-6, before), (moment * 1e-6, VDD / 2), ((moment + 2) * 1e-6, VDD - before)]
    if glitch:
        moment = glitch[0]
        rail = VDD if sum(1 for edge in edges if edge[0] < moment) % 2 == 0 else 0.0
        corners += [((moment - 20) * 1e-6, rail), (moment * 1e-6, VDD / 2), ((moment + 2) * 1e-6, rail)]
        corners.sort()
    return corners + [(5600e-6, corners[-1][1])]


def pwl(corners):
    return "pwl(" + " ".join(f"{moment:.12g} {value:.6g}" for moment, value in corners) + ")"


# FB against VREF = 1.2 V: a fall of 0.06 mV/us from +50 mV at 1000 us, back to +50 mV by
# 2100 us, and the 0.08 mV/us fall from +50 mV at 4008 us, which crosses VREF at 4633 us
FB = [(0, 1.25), (1000e-6, 1.25), (2000e-6, 1.19), (2100e-6, 1.25), (4008e-6, 1.25), (4758e-6, 1.19),
      (5500e-6, 1.25), (5600e-6, 1.25)]


def run(edges, glitch=None):
    """The deck's bench clock and measurements around synthetic sources; returns the printed figures."""
    text = DECK.read_text()
    measurement = text[text.index("* Bench clock"):]
    deck = "\n".join([
        "fbcomp_block_edge measurement on synthetic waveforms",
        f".param vdd={VDD}",
        "vstor vstor 0 {vdd}",
        "vref vref 0 1.2",
        f"vfb fb 0 {pwl(FB)}",
        f"ven en 0 {pwl(en_corners(edges, glitch))}",
        f"vout2 xcomp.out2 0 {pwl(out2_corners(edges, glitch))}",
        "vout1 xcomp.out1 0 1",
        measurement,
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "synthetic.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    figures = {}
    for name in ("aborted_edges", "en_rise_ns", "en_fall_ns", "offset_mv", "delay_us"):
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if found:
            figures[name] = float(found[-1])
    return figures, output


class CleanEdges(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures, cls.output = run(EDGES)

    def test_no_aborted_edge(self):
        self.assertEqual(self.figures.get("aborted_edges"), 0, self.output[-1500:])

    def test_rise_is_the_slower_rising_edge(self):
        # 10 % to 90 % of an 8 ns linear edge; a swapped edge would give a fall time
        self.assertAlmostEqual(self.figures["en_rise_ns"], 6.4, delta=0.1)

    def test_fall_is_the_slower_falling_edge(self):
        self.assertAlmostEqual(self.figures["en_fall_ns"], 1.6, delta=0.05)

    def test_offset_read_1_us_before_the_lower_trip(self):
        # FB at 1499 us is 1.25 V - 0.06 mV/us * 499 us
        self.assertAlmostEqual(self.figures["offset_mv"], 50 - 0.06 * 499, delta=0.01)

    def test_delay_from_vref_crossing(self):
        self.assertAlmostEqual(self.figures["delay_us"], 4700 - 4633, delta=0.05)


class AbortedEdges(unittest.TestCase):
    def test_edge_through_mid_rail_that_turns_back(self):
        figures, output = run(EDGES, glitch=(1000, 0.6 * VDD))
        self.assertEqual(figures.get("aborted_edges"), 1, output[-1500:])
        self.assertNotIn("en_rise_ns", figures)
        self.assertNotIn("delay_us", figures)

    def test_falling_edge_that_turns_back(self):
        figures, output = run(EDGES, glitch=(2500, 0.3 * VDD))
        self.assertEqual(figures.get("aborted_edges"), 1, output[-1500:])

    def test_dropped_last_edge_gives_no_figure(self):
        figures, output = run(EDGES[:-1])
        self.assertEqual(figures, {}, output[-1500:])
        self.assertIn("EN did not start low", output)


if __name__ == "__main__":
    unittest.main()
