import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "measure.py"


def quantise(level, edges):
    """Code of a level for a converter whose transitions (codes 1..127) are edges."""
    return sum(1 for edge in edges if level >= edge)


def ideal_edges():
    return [-1 + k / 64 for k in range(1, 128)]


def ramp_file(edges, per_code=100, folder=None):
    """A uniform ramp from 2 LSB below to 2 LSB above full scale, per_code conversions an LSB."""
    count = 132 * per_code
    levels = [-1 - 2 / 64 + (index + 0.5) / (per_code * 64) for index in range(count)]
    path = Path(folder or tempfile.mkdtemp()) / "ramp.txt"
    path.write_text("".join(f"{level:.9f} {quantise(level, edges)}\n" for level in levels))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figure(done, name):
    return float(done.stdout.split(f"{name} = ")[1].split()[0])


class Density(unittest.TestCase):
    def test_ideal_converter(self):
        dnl, inl = measure.linearity(measure.read_ramp(ramp_file(ideal_edges())))
        self.assertEqual(len(dnl), 126)
        self.assertLess(measure.worst(dnl), 1e-9)
        self.assertLess(measure.worst(inl), 1e-9)

    def test_wide_code_then_narrow_code(self):
        # code 40 half an LSB wide too many, code 41 half an LSB too few
        edges = ideal_edges()
        edges[40] += 0.5 / 64
        dnl, inl = measure.linearity(measure.read_ramp(ramp_file(edges)))
        self.assertAlmostEqual(dnl[39], 0.5, places=9)
        self.assertAlmostEqual(dnl[40], -0.5, places=9)
        self.assertAlmostEqual(inl[39], 0.5, places=9)
        self.assertAlmostEqual(inl[40], 0.0, places=9)
        self.assertAlmostEqual(measure.worst(dnl), 0.5, places=9)

    def test_worst_is_a_magnitude_in_either_order(self):
        edges = ideal_edges()
        edges[10] -= 0.7 / 64  # code 9 narrow by 0.7, code 10 wide by 0.7
        edges[100] += 0.3 / 64
        first = measure.worst(measure.linearity(measure.read_ramp(ramp_file(edges)))[0])
        edges = ideal_edges()
        edges[100] -= 0.7 / 64
        edges[10] += 0.3 / 64
        second = measure.worst(measure.linearity(measure.read_ramp(ramp_file(edges)))[0])
        self.assertAlmostEqual(first, 0.7, places=9)
        self.assertAlmostEqual(second, 0.7, places=9)

    def test_gain_error_is_not_inl_but_a_bow_is(self):
        gain = [edge * 1.02 for edge in ideal_edges()]
        dnl, inl = measure.linearity(measure.read_ramp(ramp_file(gain)))
        self.assertLess(measure.worst(inl), 0.02)
        bow = [edge + 0.8 / 64 * (1 - edge * edge) for edge in ideal_edges()]
        dnl, inl = measure.linearity(measure.read_ramp(ramp_file(bow)))
        self.assertAlmostEqual(max(inl), 0.8, delta=0.03)
        self.assertGreater(max(inl), -min(inl))

    def test_missing_code_is_a_result(self):
        edges = ideal_edges()
        edges[50] = edges[49]
        dnl, _ = measure.linearity(measure.read_ramp(ramp_file(edges)))
        self.assertAlmostEqual(min(dnl), -1.0, places=9)

    def test_script_prints_both_figures(self):
        edges = ideal_edges()
        edges[40] += 0.25 / 64
        done = run("density", ramp_file(edges))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done, "dnl_lsb"), 0.25, places=3)
        self.assertAlmostEqual(figure(done, "inl_lsb"), 0.25, places=3)

    def test_bad_ramps_fail(self):
        folder = Path(tempfile.mkdtemp())
        short = ramp_file(ideal_edges(), per_code=40, folder=folder)
        inside = folder / "inside.txt"
        inside.write_text("".join(line + "\n" for line in short.read_text().splitlines()[200:-200]))
        for path in (CASES / "no_such_file.txt", short, inside, CASES / "model_ramp_garbled.txt",
                     CASES / "model_ramp_uneven.txt", CASES / "model_ramp_code_range.txt"):
            done = run("density", path)
            self.assertNotEqual(done.returncode, 0, path)
            self.assertNotIn("dnl_lsb", done.stdout, path)


def tone(amplitude, cycles, count, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * n / count + phase) for n in range(count)]


class Sndr(unittest.TestCase):
    def test_bin_follows_the_record(self):
        self.assertEqual(measure.tone_bin(64), 31)
        self.assertEqual(measure.tone_bin(4096), 1985)
        with self.assertRaises(measure.MeasureError):
            measure.tone_bin(100)

    def test_known_answers(self):
        codes = [63.5 + a + b for a, b in zip(tone(50, 31, 64), tone(0.5, 5, 64))]
        self.assertAlmostEqual(measure.record_sndr(codes), 40.0, places=6)
        codes = [63.5 + a + b for a, b in zip(tone(50, 1985, 4096), tone(1.0, 7, 4096))]
        self.assertAlmostEqual(measure.record_sndr(codes), 20 * math.log10(50), places=6)

    def test_tone_in_the_wrong_bin_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.record_sndr([63.5 + a for a in tone(50, 29, 64)])

    def test_script_on_quantised_records(self):
        folder = Path(tempfile.mkdtemp())
        for count, name in ((64, "sine64.txt"), (4096, "sine4096.txt")):
            amplitude = 64 * 10 ** (-1 / 20)
            cycles = measure.tone_bin(count)
            codes = [min(127, max(0, math.floor(64 + value))) for value in tone(amplitude, cycles, count)]
            (folder / name).write_text("".join(f"{code}\n" for code in codes))
            done = run("sndr", folder / name, "--name", "sndr_long_db")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertGreater(figure(done, "sndr_long_db"), 41.0)
            self.assertLess(figure(done, "sndr_long_db"), 45.5)

    def test_bad_records_fail(self):
        for path in (CASES / "no_such_file.txt", CASES / "model_sine_garbled.txt", CASES / "model_sine_short.txt"):
            done = run("sndr", path)
            self.assertNotEqual(done.returncode, 0, path)
            self.assertNotIn("sndr_db", done.stdout, path)


def charge_file(rows, folder=None):
    path = Path(folder or tempfile.mkdtemp()) / "charge.txt"
    path.write_text("".join(f"{code} {free:.6e} {conventional:.6e}\n" for code, free, conventional in rows))
    return path


class Charge(unittest.TestCase):
    rows = [(code, (20 + code % 7) * 1e-14, (50 + code % 11) * 1e-14) for code in range(128)]

    def test_ratio_of_means(self):
        table = measure.read_charges(charge_file(self.rows))
        free = sum(20 + code % 7 for code in range(128))
        conventional = sum(50 + code % 11 for code in range(128))
        self.assertAlmostEqual(measure.charge_ratio(table), free / conventional, places=9)

    def test_swapped_columns_and_a_factor_of_two(self):
        half = [(code, 1e-13, 2e-13) for code in range(128)]
        self.assertAlmostEqual(measure.charge_ratio(measure.read_charges(charge_file(half))), 0.5, places=9)
        swapped = [(code, 2e-13, 1e-13) for code in range(128)]
        self.assertAlmostEqual(measure.charge_ratio(measure.read_charges(charge_file(swapped))), 2.0, places=9)

    def test_energy_curve(self):
        curve = measure.energy_curve(measure.read_charges(charge_file(self.rows)), 1.0)
        self.assertEqual(len(curve), 128)
        self.assertEqual(curve[9][0], 9)
        self.assertAlmostEqual(curve[9][1], 22e-14, places=20)
        self.assertAlmostEqual(curve[9][2], 59e-14, places=20)
        half = measure.energy_curve(measure.read_charges(charge_file(self.rows)), 0.5)
        self.assertAlmostEqual(half[9][1], 11e-14, places=20)

    def test_script(self):
        done = run("charge", charge_file([(code, 1e-13, 4e-13) for code in range(128)]))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figure(done, "charge_ratio"), 0.25, places=4)
        self.assertAlmostEqual(figure(done, "q_pcf_pc"), 0.1, places=4)
        self.assertAlmostEqual(figure(done, "q_conv_pc"), 0.4, places=4)

    def test_bad_tables_fail(self):
        folder = Path(tempfile.mkdtemp())
        cases = []
        for name, rows in (("missing", self.rows[:-1]), ("twice", self.rows + [self.rows[5]]),
                           ("negative", [(code, -1e-13, 1e-13) for code in range(128)])):
            (folder / name).mkdir()
            cases.append(charge_file(rows, folder / name))
        cases += [CASES / "no_such_file.txt", CASES / "model_charge_garbled.txt"]
        for path in cases:
            done = run("charge", path)
            self.assertNotEqual(done.returncode, 0, path)
            self.assertNotIn("charge_ratio", done.stdout, path)


if __name__ == "__main__":
    unittest.main()
