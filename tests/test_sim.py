import tempfile
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
