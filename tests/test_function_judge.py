"""Tests of benches/function_judge.py with records whose answers are known by construction."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import function_judge as judge  # noqa: E402

CASES = ROOT / "tests" / "cases"
from slice_records import G_IN, ideal, record, write  # noqa: E402

LEVELS = [-1 + (code + 0.5) / 64 for code in (70, 40, 0, 30, 63, 64, 100, 127)]


class Judge(unittest.TestCase):
    def run_judge(self, rows, levels=6):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "function.dat")
            write(rows, path)
            return judge.judge(judge.read_columns(path, judge.COLUMNS), levels)[0]

    def test_right_codes(self):
        figures = self.run_judge(record(LEVELS))
        self.assertEqual(figures["bad_codes"], 0)
        self.assertEqual(figures["startup_conversions"], 0)
        self.assertAlmostEqual(figures["fullscale_pos_vppd"], 2.0, places=4)
        self.assertAlmostEqual(figures["fullscale_neg_vppd"], 2.0, places=4)
        self.assertAlmostEqual(figures["fullscale_err_pct"], 0.0, places=3)

    def test_one_code_off_is_allowed_two_is_not(self):
        codes = [ideal(vin) for vin in LEVELS]
        codes[4] += 1
        self.assertEqual(self.run_judge(record(LEVELS, codes))["bad_codes"], 0)
        codes[4] += 1
        self.assertEqual(self.run_judge(record(LEVELS, codes))["bad_codes"], 1)
        codes[4] -= 4  # two below
        self.assertEqual(self.run_judge(record(LEVELS, codes))["bad_codes"], 1)

    def test_swapped_sign_is_caught(self):
        codes = [127 - ideal(vin) for vin in LEVELS]
        # judged codes 0 30 63 64 100 127 read as 127 97 64 63 27 0: all but 63/64 are off
        self.assertEqual(self.run_judge(record(LEVELS, codes))["bad_codes"], 4)

    def test_missing_strobe_counts(self):
        figures = self.run_judge(record(LEVELS, drop=(5,)))
        self.assertEqual(figures["bad_codes"], 1)
        self.assertEqual(figures["startup_conversions"], 6)

    def test_startup_counts_conversions_before_all_right(self):
        codes = [ideal(vin) for vin in LEVELS]
        codes[0] = 5
        figures = self.run_judge(record(LEVELS, codes, drop=(1,)))
        self.assertEqual(figures["startup_conversions"], 2)
        self.assertEqual(figures["bad_codes"], 0)

    def test_full_scale_known_answers(self):
        figures = self.run_judge(record(LEVELS, gain_unit=1.02 * G_IN / 64))
        self.assertAlmostEqual(figures["fullscale_pos_vppd"], 2.04, places=4)
        self.assertAlmostEqual(figures["fullscale_err_pct"], 2.0, places=3)
        figures = self.run_judge(record(LEVELS, gain_unit=2 * G_IN / 64))
        self.assertAlmostEqual(figures["fullscale_pos_vppd"], 4.0, places=3)

    def test_worst_full_scale_in_both_orders(self):
        one = self.run_judge(record(LEVELS, gain_unit=1.01 * G_IN / 64, gain_unit_neg=0.97 * G_IN / 64))
        two = self.run_judge(record(LEVELS, gain_unit=0.97 * G_IN / 64, gain_unit_neg=1.01 * G_IN / 64))
        self.assertAlmostEqual(one["fullscale_err_pct"], 3.0, places=3)
        self.assertAlmostEqual(two["fullscale_err_pct"], 3.0, places=3)
        self.assertAlmostEqual(one["fullscale_neg_vppd"], 1.94, places=4)
        self.assertAlmostEqual(two["fullscale_pos_vppd"], 1.94, places=4)

    def test_off_centre_counts_a_neighbour_code(self):
        codes = [ideal(vin) for vin in LEVELS]
        self.assertEqual(self.run_judge(record(LEVELS, codes))["off_centre_codes"], 0)
        codes[3] += 1
        figures = self.run_judge(record(LEVELS, codes))
        self.assertEqual(figures["off_centre_codes"], 1)
        self.assertEqual(figures["bad_codes"], 0)
        codes[5] -= 1
        self.assertEqual(self.run_judge(record(LEVELS, codes))["off_centre_codes"], 2)

    def test_off_centre_follows_the_measured_full_scale(self):
        # a slice 4 % wide on the positive side: codes on its own line are no miss, ideal codes are
        codes = [judge.line_code(vin, 2.08 if vin > 0 else 2.0) for vin in LEVELS]
        self.assertNotEqual(codes, [ideal(vin) for vin in LEVELS])
        wide = record(LEVELS, codes, gain_unit=1.04 * G_IN / 64, gain_unit_neg=G_IN / 64)
        self.assertEqual(self.run_judge(wide)["off_centre_codes"], 0)
        narrow = record(LEVELS, codes, gain_unit=G_IN / 64, gain_unit_neg=1.04 * G_IN / 64)
        self.assertGreater(self.run_judge(narrow)["off_centre_codes"], 0)

    def test_line_code_known_answers(self):
        self.assertEqual(judge.line_code(0.5 + 0.5 / 64, 2.0), 96)
        self.assertEqual(judge.line_code(0.5 + 0.5 / 64, 4.0), 80)
        self.assertEqual(judge.line_code(-0.5 - 0.5 / 64, 2.0), 31)
        self.assertEqual(judge.line_code(1.5, 2.0), 127)
        self.assertEqual(judge.line_code(-1.5, 2.0), 0)

    def test_settle_error_known_answer(self):
        self.assertAlmostEqual(self.run_judge(record(LEVELS))["settle_err_mv"], 0.0, places=6)
        # 2 mV over 0.5 ns moves 0.8 mV in the last 200 ps: bound 0.8 * 1.5415
        figures = self.run_judge(record(LEVELS, tail=[(5, 2, "res_a", 2e-3)]))
        self.assertAlmostEqual(figures["settle_err_mv"], 0.8 * 1.5415, places=2)
        figures = self.run_judge(record(LEVELS, tail=[(6, 0, "res_b", -4e-3)]))
        self.assertAlmostEqual(figures["settle_err_mv"], 1.6 * 1.5415, places=2)

    def test_worst_settle_error_in_both_orders(self):
        one = self.run_judge(record(LEVELS, tail=[(4, 1, "res_a", 1.5e-3), (6, 3, "res_b", -3e-3)]))
        two = self.run_judge(record(LEVELS, tail=[(4, 1, "res_a", -3e-3), (6, 3, "res_b", 1.5e-3)]))
        self.assertAlmostEqual(one["settle_err_mv"], 1.2 * 1.5415, places=2)
        self.assertAlmostEqual(two["settle_err_mv"], 1.2 * 1.5415, places=2)

    def test_fire_step_known_answer_and_not_settling(self):
        figures = self.run_judge(record(LEVELS, drift=[(5, 2, "res_a", 2e-3)]))
        self.assertAlmostEqual(figures["fire_step_mv"], 2.0, places=4)
        self.assertAlmostEqual(figures["settle_err_mv"], 0.0, places=6)
        figures = self.run_judge(record(LEVELS, drift=[(4, 1, "res_a", -3e-3), (6, 3, "res_b", 1.5e-3)]))
        self.assertAlmostEqual(figures["fire_step_mv"], 3.0, places=4)

    def test_drift_of_a_warm_up_conversion_is_not_judged(self):
        figures = self.run_judge(record(LEVELS, tail=[(0, 1, "res_a", 5e-3)], drift=[(1, 2, "res_b", 5e-3)]))
        self.assertAlmostEqual(figures["settle_err_mv"], 0.0, places=6)
        self.assertAlmostEqual(figures["fire_step_mv"], 0.0, places=6)


class BadInputs(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "function_judge.py"), "--data", str(path), "--levels", "6"],
                              capture_output=True, text=True)

    def test_missing_file_fails(self):
        done = self.run_script(CASES / "no_such_file.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("bad_codes", done.stdout)

    def test_garbled_files_fail(self):
        for name in ("function_garbled.dat", "function_short_row.dat", "function_empty.dat"):
            done = self.run_script(CASES / name)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertNotIn("bad_codes", done.stdout, name)

    def test_missing_firing_fails(self):
        rows = record(LEVELS)
        column = judge.COLUMNS.index("clkc")
        for row in rows:
            if 7 * 12.5e-9 + 5e-9 < row[0] < 7 * 12.5e-9 + 6.5e-9:
                row[column] = 0.0
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "function.dat"
            write(rows, path)
            done = self.run_script(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("firings", done.stderr)

    def test_good_file_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "function.dat"
            write(record(LEVELS), path)
            done = self.run_script(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("bad_codes = 0", done.stdout)


if __name__ == "__main__":
    unittest.main()


NEAR = [-0.0010, 0.0002, -0.2522 + 0.0010, -0.2522 - 0.0002]


class ThresholdLevels(unittest.TestCase):
    def run_judge(self, codes=None, drop=()):
        levels = LEVELS + NEAR
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "function.dat")
            write(record(levels, codes, drop=drop), path)
            return judge.judge(judge.read_columns(path, judge.COLUMNS), 6, len(NEAR))[0]

    def test_right_codes_at_thresholds(self):
        figures = self.run_judge()
        self.assertEqual(figures["bad_codes"], 0)
        self.assertEqual(figures["startup_conversions"], 0)
        self.assertEqual(figures["off_centre_codes"], 0)

    def test_far_code_near_a_threshold_is_bad_but_not_startup(self):
        codes = [ideal(vin) for vin in LEVELS + NEAR]
        codes[len(LEVELS)] += 12  # the MSB level -1 mV converts 12 codes up, as a lost candidate did
        figures = self.run_judge(codes)
        self.assertEqual(figures["bad_codes"], 1)
        self.assertEqual(figures["startup_conversions"], 0)
        self.assertEqual(figures["off_centre_codes"], 0)

    def test_bad_centre_and_bad_threshold_add_up(self):
        codes = [ideal(vin) for vin in LEVELS + NEAR]
        codes[5] -= 3
        codes[-1] -= 2
        self.assertEqual(self.run_judge(codes)["bad_codes"], 2)

    def test_missing_strobe_at_a_threshold_counts(self):
        self.assertEqual(self.run_judge(drop=(len(LEVELS) + 1,))["bad_codes"], 1)

    def test_too_few_levels_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "function.dat")
            write(record(LEVELS), path)
            with self.assertRaises(judge.BadInput):
                judge.judge(judge.read_columns(path, judge.COLUMNS), 6, len(LEVELS))
