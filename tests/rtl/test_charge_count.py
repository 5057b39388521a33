#!/usr/bin/env python3
"""The known answers below are hand arithmetic on ideal capacitors."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import charge_count as cc  # noqa: E402

SCRIPT = os.path.join(ROOT, "model", "charge_count.py")
CASES = os.path.join(ROOT, "tests", "cases")
DUMP = None
MID9 = (0,) * 9


def run(*args):
    return subprocess.run([sys.executable, SCRIPT] + list(args), capture_output=True, text=True)


class Transitions(unittest.TestCase):
    def test_one_s1_down_from_mid(self):
        # n bottom vcm -> vref: dVt_n = 16 * 0.5 / 64 = 0.125; 16 * (0.5 - 0.125) = 6.0
        self.assertAlmostEqual(cc.charge(MID9, (-1,) + (0,) * 8), 6.0, places=12)

    def test_one_s1_up_is_mirror(self):
        self.assertAlmostEqual(cc.charge(MID9, (1,) + (0,) * 8), 6.0, places=12)

    def test_element_held_at_vref_returns_charge(self):
        # element 0 stays DOWN (n at vref) while element 1 goes DOWN: dVt_n = 0.125;
        # held: 16 * (0 - 0.125) = -2.0; new: 16 * 0.375 = 6.0; total 4.0
        before = (-1,) + (0,) * 8
        after = (-1, -1) + (0,) * 7
        self.assertAlmostEqual(cc.charge(before, after), 4.0, places=12)

    def test_return_to_mid_draws_nothing_from_vref(self):
        self.assertAlmostEqual(cc.charge((-1, -1, -1) + (0,) * 6, MID9), 0.0, places=12)

    def test_s3_unit(self):
        # one unit: 1 * (0.5 - 0.5 / 64) = 0.4921875
        self.assertAlmostEqual(cc.charge(MID9, (0,) * 6 + (1, 0, 0)), 0.4921875, places=12)


class Picker(unittest.TestCase):
    def test_least_first(self):
        self.assertEqual(cc.pick_least({"least": 1.0, "plain": 2.0}), "least")

    def test_least_second(self):
        self.assertEqual(cc.pick_least({"least": 2.0, "plain": 1.0}), "plain")

    def test_empty_fails(self):
        with self.assertRaises(cc.DumpError):
            cc.pick_least({})


def make_dump(folder):
    """Run tests/rtl/tb_table.sv in Icarus to write the table dump; returns its path."""
    exe = os.path.join(folder, "tb_table")
    path = os.path.join(folder, "sar_table_dump.txt")
    subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "rtl", "sar_table.sv"),
                    os.path.join(ROOT, "tests", "rtl", "tb_table.sv")], check=True,
                   capture_output=True)
    subprocess.run(["vvp", "-n", exe, "+dump=" + path], check=True, capture_output=True)
    return path


class OnDump(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        global DUMP
        if DUMP is None:
            cls.tmp = tempfile.TemporaryDirectory()
            DUMP = make_dump(cls.tmp.name)
        if not os.path.isfile(DUMP):
            raise AssertionError("table dump missing: %r" % DUMP)
        cls.table = cc.read_dump(DUMP)

    def test_code_127_plain(self):
        # hand count, positive input, all quarters 3: A 0->48->60->63->0 gives
        # 6 + 0.375 + 0.0234375 = 6.3984375; B 0->16->52->61->0 gives 6 + 3.375 + 0.2109375
        # = 9.5859375; total 15.984375
        self.assertAlmostEqual(cc.conversion_charge(self.table, 1, 127), 15.984375, places=9)

    def test_code_0_mirrors_127(self):
        self.assertAlmostEqual(cc.conversion_charge(self.table, 1, 0), 15.984375, places=9)

    def test_code_64_plain_and_least_differ(self):
        # code 64: positive, all quarters 0. Plain A: 0->48->12->3->0 gives 6 + 12 * 0.78125
        # + 3 * 0.5703125 = 17.0859375; B: 0->16->4->1->0 gives 6 + 4 * 0.59375 + 0.5234375
        # = 8.8984375; total 25.984375. Least A: 0->48->(16-4)->3->0 keeps one S1 in place.
        plain = cc.conversion_charge(self.table, 1, 64)
        least = cc.conversion_charge(self.table, 0, 64)
        self.assertAlmostEqual(plain, 25.984375, places=9)
        self.assertLess(least, plain)

    def test_script_figures(self):
        r = run(DUMP)
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = dict(ln.split(" = ") for ln in r.stdout.splitlines())
        self.assertAlmostEqual(float(figs["charge_plain_cuv"]), 24.9844, places=4)
        self.assertAlmostEqual(float(figs["charge_least_cuv"]), float(figs["charge_optimum_cuv"]),
                               places=4)

    def test_swapped_modes_fail(self):
        # relabel: the plain table claims to be TABLE_LEAST -> the script must refuse it
        with open(DUMP) as fh:
            lines = fh.read().splitlines()
        out = []
        for ln in lines:
            if ln.startswith("#"):
                out.append(ln)
                continue
            f = ln.split()
            f[0] = {"0": "1", "1": "0"}.get(f[0], f[0])
            out.append(" ".join(f))
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as fh:
            fh.write("\n".join(out) + "\n")
            path = fh.name
        try:
            r = run(path)
        finally:
            os.unlink(path)
        self.assertNotEqual(r.returncode, 0)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        self.assertNotEqual(run(os.path.join(CASES, "no_such_dump.txt")).returncode, 0)

    def test_garbled(self):
        r = run(os.path.join(CASES, "charge_dump_garbled.txt"))
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_truncated(self):
        r = run(os.path.join(CASES, "charge_dump_truncated.txt"))
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")

    def test_u_and_d(self):
        self.assertNotEqual(run(os.path.join(CASES, "charge_dump_ud.txt")).returncode, 0)

    def test_no_argument(self):
        self.assertNotEqual(run().returncode, 0)


# `make rtl-charge` passes the dump it has built; under pytest the tests build their own with Icarus
if __name__ == "__main__":
    if len(sys.argv) > 1 and not sys.argv[1].startswith("-"):
        DUMP = sys.argv.pop(1)
    unittest.main()
