"""Known-answer tests of layout/top_plate.sp, the top-plate capacitance bench of the array."""
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "layout" / "top_plate.sp").read_text()
STANDIN = ROOT / "tests" / "cases" / "top_plate_standin.sp"


def run(caps_ff, standin=True):
    """Runs the bench on the stand-in array; returns the printed figures."""
    params = " ".join(f"cap_{half}={value}f" for half, value in zip(("ap", "an", "bp", "bn"), caps_ff))
    extra = f".param {params}\n" + (f".include {STANDIN}\n" if standin else "")
    body = DECK.replace("\n.end\n", "\n" + extra + ".end\n")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text(body)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))


class TopPlate(unittest.TestCase):
    def test_known_capacitances(self):
        figures = run((2500, 2510, 2490, 2500))
        for name, value in (("cap_tap_ff", 2500), ("cap_tan_ff", 2510), ("cap_tbp_ff", 2490), ("cap_tbn_ff", 2500)):
            self.assertAlmostEqual(float(figures[name]), value, delta=0.05, msg=name)
        self.assertAlmostEqual(float(figures["tp_match_pct"]), 0.8, delta=0.001)

    def test_worst_pair_in_either_order(self):
        self.assertAlmostEqual(float(run((2490, 2500, 2510, 2500))["tp_match_pct"]), 0.8, delta=0.001)
        self.assertAlmostEqual(float(run((2510, 2500, 2500, 2490))["tp_match_pct"]), 0.8, delta=0.001)
        self.assertAlmostEqual(float(run((2500, 2500, 2500, 2500))["tp_match_pct"]), 0.0, delta=0.001)

    def test_missing_array_prints_no_figure(self):
        figures = run((2500, 2500, 2500, 2500), standin=False)
        self.assertNotIn("tp_match_pct", figures)
        self.assertNotIn("cap_tap_ff", figures)


if __name__ == "__main__":
    unittest.main()
