"""Sign-off of kind models does not check that blocks are transistors, so these tests read the
cells themselves."""
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.sp"))
KIT_PARTS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic", "rhigh"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def statements(path):
    """(line number, text, comment block above it) for each statement, continuations joined.

    A comment block serves the statements under it up to the next blank line."""
    result, comments, previous = [], [], ""
    for number, raw in enumerate(path.read_text().split("\n"), 1):
        line = raw.strip()
        if not line:
            comments, previous = [], "blank"
        elif line.startswith("*"):
            comments = comments + [line] if previous == "comment" else [line]
            previous = "comment"
        elif line.startswith("+") and result:
            last = result[-1]
            result[-1] = (last[0], last[1] + " " + line[1:].strip(), last[2])
        else:
            result.append((number, line, list(comments)))
            previous = "statement"
    return result


def instance_words(body):
    """Words of an instance line, each parameter one word even where its {expression} has spaces."""
    body = re.sub(r"\{[^{}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), body)
    return re.split(r"\s+", re.sub(r"\s*=\s*", "=", body))


def subcircuits(paths):
    names = set()
    for path in paths:
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()))
    return names


class Cells(unittest.TestCase):
    def test_cells_exist(self):
        names = {path.stem for path in CELLS}
        for block in ("bootstrap", "dac_array", "dac_driver", "strongarm", "phase_gen", "sar_analog"):
            self.assertIn(block, names)

    def test_only_transistors_and_kit_parts(self):
        known = KIT_PARTS | subcircuits(CELLS)
        for path in CELLS:
            for number, text, _ in statements(path):
                body = text.split("$")[0].strip()
                if body.startswith("."):
                    self.assertRegex(body.lower(), r"^\.(subckt|ends|include|param)\b", f"{path.name}:{number}")
                    continue
                self.assertEqual(body[0].upper(), "X", f"{path.name}:{number}: not a subcircuit instance: {body[:60]}")
                words = instance_words(body)
                model = [word for word in words[1:] if "=" not in word][-1]
                self.assertIn(model, known, f"{path.name}:{number}: {model} is no kit part or project cell")

    def test_mos_have_junctions_and_reasons(self):
        for path in CELLS:
            for number, text, comments in statements(path):
                words = instance_words(text.split("$")[0].strip())
                if not any(word in MOS for word in words):
                    continue
                keys = {word.split("=")[0].lower() for word in words if "=" in word}
                self.assertTrue({"w", "l", "as", "ad", "ps", "pd"} <= keys, f"{path.name}:{number}: {keys}")
                self.assertTrue(comments or "$" in text, f"{path.name}:{number}: no reason beside the device")

    def test_generated_array_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "dac_array.sp"
            subprocess.run([sys.executable, str(ROOT / "cells" / "dac_array.py"), str(target)], check=True)
            self.assertEqual(target.read_text(), (ROOT / "cells" / "dac_array.sp").read_text())

    def test_array_units_are_own_instances(self):
        text = (ROOT / "cells" / "dac_array.sp").read_text()
        units = re.findall(r"(?m)^XC\w+ (t\w+) (b\w+) cap_cmim w=5u l=5u$", text)
        self.assertEqual(len(units), 4 * 63)
        for half in ("tap", "tan", "tbp", "tbn"):
            self.assertEqual(sum(top == half for top, _ in units), 63)
        self.assertNotRegex(text, r"(?i)\sm\s*=")


if __name__ == "__main__":
    unittest.main()
