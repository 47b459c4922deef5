import tempfile
import unittest
from pathlib import Path

import numpy

from falbuck import benches, sim
from falbuck.sim import SimulationError
from falbuck.waveform import MeasurementError

TABLE = """time v(vout) v(xdut.en)
0.000000e+00 1.580000e+00 0.000000e+00
1.000000e-06 1.570000e+00 2.900000e+00
3.000000e-06 1.560000e+00 1.450000e+00
"""


class ReadTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = Path(self.folder.name) / "run.dat"
        path.write_text(text)
        return path

    def test_known_answer(self):
        table = sim.read_table(self.write(TABLE), ["time", "v(xdut.en)"])
        self.assertEqual(list(table["time"]), [0.0, 1e-6, 3e-6])
        self.assertEqual(list(table["v(xdut.en)"]), [0.0, 2.9, 1.45])

    def test_columns_by_name_in_any_order(self):
        table = sim.read_table(self.write(TABLE), ["time", "V(XDUT.EN)", "v(vout)"])
        self.assertEqual(table["v(vout)"][-1], 1.56)
        self.assertEqual(table["V(XDUT.EN)"][1], 2.9)

    def test_last_row_is_kept(self):
        self.assertEqual(len(sim.read_table(self.write(TABLE), ["time"])["time"]), 3)

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(SimulationError, "no column"):
            sim.read_table(self.write(TABLE), ["time", "v(lx1)"])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(SimulationError, "not written"):
            sim.read_table(Path(self.folder.name) / "absent.dat", ["time"])

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(SimulationError, "not numbers"):
            sim.read_table(self.write(TABLE.replace("1.570000e+00", "1.57O000e+00")), ["time"])

    def test_short_row_fails(self):
        with self.assertRaisesRegex(SimulationError, "header"):
            sim.read_table(self.write(TABLE + "4.000000e-06 1.550000e+00\n"), ["time"])

    def test_time_that_runs_back_fails(self):
        with self.assertRaisesRegex(SimulationError, "monotonic"):
            sim.read_table(self.write(TABLE.replace("3.000000e-06", "0.500000e-06")), ["time"])

    def test_header_alone_fails(self):
        with self.assertRaisesRegex(SimulationError, "no data"):
            sim.read_table(self.write(TABLE.splitlines()[0] + "\n"), ["time"])


class ResultLineTest(unittest.TestCase):
    def test_known_answer(self):
        log = "Doing analysis at TEMP = 27\nresult vref_early=1.19988 vref_late=1.19982 bias_ok_min=2.9\n"
        self.assertEqual(benches.result_line(log, "trim"), {"vref_early": 1.19988, "vref_late": 1.19982, "bias_ok_min": 2.9})

    def test_failed_measure_fails(self):
        with self.assertRaisesRegex(MeasurementError, "vref_late has no value"):
            benches.result_line("result vref_early=1.2 vref_late= bias_ok_min=2.9\n", "trim")

    def test_no_result_line_fails(self):
        with self.assertRaisesRegex(SimulationError, "0 result lines"):
            benches.result_line("Doing analysis at TEMP = 27\n", "trim")

    def test_two_result_lines_fail(self):
        with self.assertRaisesRegex(SimulationError, "2 result lines"):
            benches.result_line("result a=1\nresult a=2\n", "trim")

    def test_echoed_command_is_not_a_result(self):
        self.assertEqual(benches.result_line("  result a=$&a\nresult a=1.5\n", "trim"), {"a": 1.5})


class LatchCheckTest(unittest.TestCase):
    """The limit latch rises with LSETB steady only where ILIM, one gate back, was high."""

    VDD = 2.9

    def table(self, ilim_high):
        time = numpy.arange(0, 200e-9, 2.5e-9)
        rise = time >= 100e-9
        steady = numpy.full(time.shape, self.VDD)
        ilim = numpy.where((time >= 95e-9) & (time < 105e-9), self.VDD, 0.0) if ilim_high else numpy.zeros(time.shape)
        table = {"time": time, "v(xdut.xlogic.lim)": numpy.where(rise, self.VDD, 0.0), "v(xdut.ilim)": ilim}
        for node in benches.latch_vectors():
            table.setdefault(node, steady.copy())
        # every other latch holds its state
        table["v(xdut.run)"] = numpy.zeros(time.shape)
        table["v(xdut.mode)"] = numpy.zeros(time.shape)
        table["v(xdut.xlogic.started)"] = numpy.zeros(time.shape)
        return table

    def test_ilim_explains_the_set(self):
        benches.check_latches(self.table(ilim_high=True), self.VDD)

    def test_steady_inputs_fail(self):
        with self.assertRaisesRegex(MeasurementError, "limit latch changed"):
            benches.check_latches(self.table(ilim_high=False), self.VDD)

    def test_second_stage_past_half_explains_the_set(self):
        table = self.table(ilim_high=False)
        table["v(xdut.xilim.tbb)"] = numpy.where(table["time"] >= 98e-9, 1.0, 2.0)
        benches.check_latches(table, self.VDD)

    def test_second_stage_above_half_does_not(self):
        table = self.table(ilim_high=False)
        table["v(xdut.xilim.tbb)"] = numpy.full(table["time"].shape, 1.6)
        with self.assertRaisesRegex(MeasurementError, "limit latch changed"):
            benches.check_latches(table, self.VDD)

    def test_inverted_input(self):
        table = {"v(xdut.ilim)": numpy.array([0.0, 2.9])}
        self.assertEqual(list(benches.latch_input(table, "~xdut.ilim", 2.9)), [2.9, 0.0])
        self.assertEqual(list(benches.latch_input(table, "xdut.ilim", 2.9)), [0.0, 2.9])


if __name__ == "__main__":
    unittest.main()
