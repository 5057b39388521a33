"""Known-answer tests of benches/comparator_kick.py on tables made like the bench's."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import comparator_kick  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 2.08333e-9
FIRST = 1.03e-9
ORDER = ["a_pos", "a_neg", "a_idle", "m_pos", "m_neg", "m_idle"]


def searches(trips_mv, firings=8, first_step=6.4):
    """Gate differential (V) and decision of each firing of a binary search per set."""
    result = {}
    for name, trip in trips_mv.items():
        command, step, rows = 0.0, first_step, []
        for _ in range(firings):
            high = command > trip
            rows.append((command / 1000, high))
            command += -step if high else step
            step /= 2
        result[name] = rows
    return result


def table(trips_mv, firings=8, drop=None, swap_edge=False):
    """A wrdata table of the bench's columns for searches ending at trips_mv (mV).

    The clock crosses vdda/2 rising at FIRST + n PERIOD with 40 ps edges. The gate level of a
    firing holds from the window after the previous firing (1.3 ns) and carries a 5 mV kick while
    the clock is high; a decision shows on q 0.45 ns after its firing and holds a period."""
    runs = searches(trips_mv, firings)
    names = ["time", "v(vdda)", "v(clkk)"]
    for name in ORDER:
        names += comparator_kick.SETS[name]
    lines = [" ".join(column for column in names if column != drop)]
    step, end = 10e-12, FIRST + firings * PERIOD + 0.2e-9
    for index in range(int(end / step)):
        time = index * step
        phase = (time - FIRST + 20e-12) % PERIOD
        if phase < PERIOD / 2:
            clock = min(phase / 40e-12, 1.0)
        else:
            clock = max(1.0 - (phase - PERIOD / 2) / 40e-12, 0.0)
        level_index = min(max(int((time - FIRST - 1.3e-9) // PERIOD) + 1, 0), firings - 1)
        held_index = int((time - FIRST - 0.45e-9) // PERIOD)
        row = [time, VDD, VDD * (1.0 - clock if swap_edge else clock)]
        for name in ORDER:
            level, _ = runs[name][level_index]
            held = runs[name][held_index][1] if 0 <= held_index < firings else False
            row += [level + 5e-3 * clock, VDD if held else 0.0]
        values = [value for column, value in zip(names, row) if column != drop]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "comparator_kick.dat"
        path.write_text(text)
        return comparator_kick.figures(comparator_kick.read_table(str(path)))


TRIPS = {"a_pos": 2.3, "a_neg": -1.0, "a_idle": 0.3, "m_pos": 0.4, "m_neg": -0.2, "m_idle": 0.1}


class KnownAnswer(unittest.TestCase):
    def test_kicks_and_trip_points(self):
        result = run(table(TRIPS))
        self.assertAlmostEqual(result["trip_a_idle_mv"], 0.3, delta=0.06)
        self.assertAlmostEqual(result["kick_a_pos_mv"], 2.0, delta=0.12)
        self.assertAlmostEqual(result["kick_a_neg_mv"], -1.3, delta=0.12)
        self.assertAlmostEqual(result["kick_m_pos_mv"], 0.3, delta=0.12)
        self.assertAlmostEqual(result["kick_m_neg_mv"], -0.3, delta=0.12)
        self.assertAlmostEqual(result["kick_mv"], 2.0, delta=0.12)

    def test_worst_in_both_orders(self):
        swapped = dict(TRIPS, a_pos=1.0, a_neg=-2.4)
        self.assertAlmostEqual(run(table(swapped))["kick_mv"], 2.7, delta=0.12)
        victim_m = dict(TRIPS, m_neg=-3.1)
        self.assertAlmostEqual(run(table(victim_m))["kick_mv"], 3.2, delta=0.12)

    def test_sign_follows_the_trip_point(self):
        mirrored = dict(TRIPS, a_pos=-1.7)
        self.assertAlmostEqual(run(table(mirrored))["kick_a_pos_mv"], -2.0, delta=0.12)

    def test_swapped_clock_edge_changes_the_answer(self):
        try:
            result = run(table(TRIPS, swap_edge=True))
        except comparator_kick.BenchError:
            return
        self.assertGreater(abs(result["trip_a_idle_mv"] - 0.3), 1.0)

    def test_search_beyond_reach_fails(self):
        with self.assertRaises(comparator_kick.BenchError):
            run(table(dict(TRIPS, m_pos=20.0)))

    def test_too_few_firings_fail(self):
        with self.assertRaises(comparator_kick.BenchError):
            run(table(TRIPS, firings=5))

    def test_missing_column_fails(self):
        with self.assertRaises(comparator_kick.BenchError):
            run(table(TRIPS, drop="v(q_m_idle)"))


class Files(unittest.TestCase):
    def script(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_kick.py"), str(path)],
                              capture_output=True, text=True)

    def test_garbled_table_fails(self):
        result = self.script(CASES / "comparator_kick_garbled.dat")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("kick_mv", result.stdout)

    def test_truncated_table_fails(self):
        result = self.script(CASES / "comparator_kick_truncated.dat")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("kick_mv", result.stdout)

    def test_missing_file_fails(self):
        result = self.script(CASES / "no_such_table.dat")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("kick_mv", result.stdout)


if __name__ == "__main__":
    unittest.main()
