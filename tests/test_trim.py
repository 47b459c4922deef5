import io
import unittest
from contextlib import redirect_stderr, redirect_stdout

from falbuck import trim


class TrimCodeTest(unittest.TestCase):
    def test_on_target_keeps_mid_code(self):
        self.assertEqual(trim.trim_code(1.2000), 8)

    def test_known_answer(self):
        # 14.4 mV low is three steps of 4.8 mV, so the code goes up by three
        self.assertEqual(trim.trim_code(1.1856), 11)

    def test_low_reading_raises_code(self):
        self.assertEqual(trim.trim_code(1.1952), 9)

    def test_high_reading_lowers_code(self):
        self.assertEqual(trim.trim_code(1.2048), 7)

    def test_unequal_readings_in_both_orders(self):
        low, high = 1.1900, 1.2100
        self.assertGreater(trim.trim_code(low), trim.trim_code(high))
        self.assertLess(trim.trim_code(high), trim.trim_code(low))

    def test_rounds_to_nearest_step(self):
        self.assertEqual(trim.trim_code(1.2000 - 0.0023), 8)
        self.assertEqual(trim.trim_code(1.2000 - 0.0025), 9)

    def test_end_codes_are_kept(self):
        self.assertEqual(trim.trim_code(1.2000 + 8 * 0.0048), 0)
        self.assertEqual(trim.trim_code(1.2000 - 7 * 0.0048), 15)

    def test_clamp_at_zero_rejects(self):
        with self.assertRaises(trim.TrimRejected) as caught:
            trim.trim_code(1.2000 + 9 * 0.0048)
        self.assertEqual(caught.exception.wanted, -1)

    def test_clamp_at_fifteen_rejects(self):
        with self.assertRaises(trim.TrimRejected) as caught:
            trim.trim_code(1.2000 - 8 * 0.0048)
        self.assertEqual(caught.exception.wanted, 16)

    def test_text_reading_with_unit(self):
        self.assertEqual(trim.trim_code("1.1952 V"), 9)

    def test_missing_reading_fails(self):
        for reading in (None, "", "   "):
            with self.assertRaises(trim.TrimError):
                trim.trim_code(reading)

    def test_garbled_reading_fails(self):
        for reading in ("1.2.0", "nan", "inf", "ovl", "12", "0.12"):
            with self.assertRaises(trim.TrimError):
                trim.trim_code(reading)

    def test_bits_are_msb_first(self):
        self.assertEqual(trim.bits(8), [1, 0, 0, 0])
        self.assertEqual(trim.bits(3), [0, 0, 1, 1])


class TrimCommandTest(unittest.TestCase):
    def run_command(self, *argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = trim.main(list(argv))
        return status, out.getvalue().strip(), err.getvalue()

    def test_prints_binary_code(self):
        self.assertEqual(self.run_command("1.1952"), (0, "1001", ""))

    def test_reject_has_own_status(self):
        status, out, err = self.run_command("1.25")
        self.assertEqual((status, out), (3, ""))
        self.assertIn("reject", err)

    def test_garbled_has_own_status(self):
        status, out, _ = self.run_command("abc")
        self.assertEqual((status, out), (2, ""))


if __name__ == "__main__":
    unittest.main()
