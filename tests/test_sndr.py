import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import sndr  # noqa: E402
from slice_record import BadInput  # noqa: E402
from slice_records import record, write  # noqa: E402

CASES = ROOT / "tests" / "cases"


def tone(amplitude, cycles, count=64, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * n / count + phase) for n in range(count)]


class KnownAnswers(unittest.TestCase):
    def test_two_tones(self):
        codes = [63.5 + a + b for a, b in zip(tone(50, 31), tone(0.5, 5))]
        value, amplitude = sndr.sndr_db(codes, 31)
        self.assertAlmostEqual(value, 40.0, places=6)
        self.assertAlmostEqual(amplitude, 50.0, places=6)

    def test_factor_of_two_in_the_spur(self):
        codes = [a + b for a, b in zip(tone(50, 31), tone(1.0, 5))]
        self.assertAlmostEqual(sndr.sndr_db(codes, 31)[0], 20 * math.log10(50), places=6)

    def test_nyquist_bin_counts_once(self):
        codes = [a + 0.5 * (-1) ** n for n, a in enumerate(tone(50, 31))]
        # signal power 50^2/2, Nyquist power 0.5^2
        self.assertAlmostEqual(sndr.sndr_db(codes, 31)[0], 10 * math.log10(50 ** 2 / 2 / 0.25), places=6)

    def test_dc_is_ignored(self):
        codes = [a + b + 1000 for a, b in zip(tone(50, 31), tone(0.5, 5))]
        self.assertAlmostEqual(sndr.sndr_db(codes, 31)[0], 40.0, places=6)

    def test_tone_elsewhere_fails(self):
        with self.assertRaises(BadInput):
            sndr.sndr_db(tone(50, 30), 31)

    def test_ideal_seven_bit_quantiser(self):
        amplitude = 64 * 10 ** (-1 / 20)
        codes = [min(127, max(0, math.floor(64 + value))) for value in tone(amplitude, 31)]
        value = sndr.sndr_db(codes, 31)[0]
        # 6.02 * 7 + 1.76 - 1 dB back-off = 42.9 dB, give or take the 64-point record
        self.assertGreater(value, 41.0)
        self.assertLess(value, 45.5)


class BadInputs(unittest.TestCase):
    def run_script(self, path, *extra):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "sndr.py"), "--data", str(path), *extra],
                              capture_output=True, text=True)

    def test_missing_and_garbled_fail(self):
        for path in (CASES / "no_such_file.dat", CASES / "function_empty.dat", CASES / "sine_garbled.dat"):
            done = self.run_script(path)
            self.assertNotEqual(done.returncode, 0, path)
            self.assertNotIn("sndr_db", done.stdout, path)

    def sine_record(self, count, drop=()):
        amplitude = 10 ** (-1 / 20)
        levels = [amplitude * math.sin(2 * math.pi * 31 * n / 64 + 0.3) for n in range(count)]
        folder = tempfile.mkdtemp()
        path = Path(folder) / "sine.dat"
        write(record(levels, drop=drop), path, sndr.COLUMNS)
        return path

    def test_whole_record(self):
        done = self.run_script(self.sine_record(68))
        self.assertEqual(done.returncode, 0, done.stderr)
        value = float(done.stdout.split("sndr_db = ")[1].split()[0])
        self.assertGreater(value, 41.0)  # an ideal 7-bit quantiser at -1 dBFS
        self.assertLess(value, 45.5)

    def test_short_record_fails(self):
        done = self.run_script(self.sine_record(20))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("conversions", done.stderr)

    def test_missing_strobe_fails(self):
        done = self.run_script(self.sine_record(68, drop=(40,)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no valid strobe", done.stderr)


if __name__ == "__main__":
    unittest.main()
