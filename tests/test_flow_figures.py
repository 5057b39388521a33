import subprocess
import sys
import unittest
from pathlib import Path
from tempfile import TemporaryDirectory

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import bridge_delays  # noqa: E402
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
DESIGN = Path("ihp-sg13g2") / "sar_sequencer" / "base"


def reports(**changes):
    paths = {
        "slow": CASES / "flow_summary_slow.rpt",
        "fast": CASES / "flow_summary_fast.rpt",
        "typ": CASES / "flow_summary_typ.rpt",
        "drc": CASES / "flow_route_drc_clean.rpt",
        "route_log": CASES / "flow_route_clean.log",
        "sta_log": CASES / "flow_sta_typ.log",
    }
    paths.update(changes)
    return paths


def edited(folder, name, old, new):
    source = CASES / name
    text = source.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} not in {name}")
    path = Path(folder) / name
    path.write_text(text.replace(old, new))
    return path


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, args)],
                          capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_clean_run(self):
        values = figures.figures(**reports())
        self.assertEqual(values["violations"], 0)
        self.assertAlmostEqual(values["setup_slack_ns"], -0.6571, places=9)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.0415, places=9)
        # 1.298889e-02 W, the total column; the switching column alone is 2489.0 uW
        self.assertAlmostEqual(values["power_uw"], 12988.89, places=6)

    def test_markers_count_once_each(self):
        values = figures.figures(**reports(drc=CASES / "flow_route_drc_two.rpt",
                                           route_log=CASES / "flow_route_two.log"))
        self.assertEqual(values["violations"], 2)

    def test_antenna_violations_add(self):
        with TemporaryDirectory() as folder:
            log = edited(folder, "flow_sta_typ.log", "Found 0 pin", "Found 3 pin")
            self.assertEqual(figures.figures(**reports(sta_log=log))["violations"], 3)
            log = edited(folder, "flow_sta_typ.log", "Found 0 net", "Found 1 net")
            self.assertEqual(figures.figures(**reports(sta_log=log))["violations"], 1)

    def test_worst_of_slow_and_fast_in_both_orders(self):
        with TemporaryDirectory() as folder:
            slow = edited(folder, "flow_summary_slow.rpt", "max -0.6571", "max 0.3000")
            fast = edited(folder, "flow_summary_fast.rpt", "max 0.2120", "max -0.1500")
            values = figures.figures(**reports(slow=slow, fast=fast))
            self.assertAlmostEqual(values["setup_slack_ns"], -0.1500, places=9)
        with TemporaryDirectory() as folder:
            slow = edited(folder, "flow_summary_slow.rpt", "min 0.0783", "min -0.0200")
            values = figures.figures(**reports(slow=slow))
            self.assertAlmostEqual(values["hold_slack_ns"], -0.0200, places=9)
        values = figures.figures(**reports())
        self.assertAlmostEqual(values["hold_slack_ns"], 0.0415, places=9)

    def test_setup_and_hold_are_not_swapped(self):
        values = figures.figures(**reports())
        self.assertNotAlmostEqual(values["setup_slack_ns"], values["hold_slack_ns"])
        with TemporaryDirectory() as folder:
            slow = edited(folder, "flow_summary_slow.rpt", "worst slack max", "worst slack min")
            with self.assertRaises(figures.BadReport):
                figures.figures(**reports(slow=slow))

    def test_script_prints_four_figures(self):
        with TemporaryDirectory() as folder:
            out = Path(folder)
            for corner in ("slow", "fast", "typ"):
                (out / "sta" / corner).mkdir(parents=True)
                (out / "sta" / corner / "summary.rpt").write_text(
                    (CASES / f"flow_summary_{corner}.rpt").read_text())
            (out / "sta" / "typ" / "sta.log").write_text((CASES / "flow_sta_typ.log").read_text())
            (out / "reports" / DESIGN).mkdir(parents=True)
            (out / "reports" / DESIGN / "5_route_drc.rpt").write_text("")
            (out / "logs" / DESIGN).mkdir(parents=True)
            (out / "logs" / DESIGN / "5_2_route.log").write_text(
                (CASES / "flow_route_clean.log").read_text())
            result = run_script(out)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "violations = 0", "setup_slack_ns = -0.6571", "hold_slack_ns = 0.0415",
            "power_uw = 12988.9"])


class BadInputs(unittest.TestCase):
    def assert_fails(self, **changes):
        args = []
        for key, path in reports(**changes).items():
            args += [f"--{key.replace('_', '-')}", path]
        result = run_script(*args)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("figures.py:", result.stderr)

    def test_missing_reports_fail(self):
        for key in ("slow", "fast", "typ", "drc", "route_log", "sta_log"):
            with self.subTest(report=key):
                self.assert_fails(**{key: CASES / "flow_no_such_report.rpt"})

    def test_corner_mixed_up_fails(self):
        self.assert_fails(slow=CASES / "flow_summary_fast.rpt")
        self.assert_fails(fast=CASES / "flow_summary_slow.rpt")

    def test_garbled_slack_fails(self):
        with TemporaryDirectory() as folder:
            self.assert_fails(slow=edited(folder, "flow_summary_slow.rpt", "-0.6571", "-0.65.71"))
        with TemporaryDirectory() as folder:
            self.assert_fails(fast=edited(folder, "flow_summary_fast.rpt", "worst slack min 0.0415\n", ""))
        with TemporaryDirectory() as folder:
            self.assert_fails(fast=edited(folder, "flow_summary_fast.rpt", "section hold\n", ""))
        with TemporaryDirectory() as folder:
            self.assert_fails(slow=edited(folder, "flow_summary_slow.rpt", "max -0.6571", "max INF"))

    def test_incomplete_constraints_fail(self):
        with TemporaryDirectory() as folder:
            self.assert_fails(slow=edited(folder, "flow_summary_slow.rpt", "section constraints\n",
                                          "section constraints\nWarning: There are 3 unconstrained endpoints.\n"))

    def test_garbled_power_fails(self):
        with TemporaryDirectory() as folder:
            self.assert_fails(typ=edited(folder, "flow_summary_typ.rpt", "1.298889e-02", "n/a"))
        with TemporaryDirectory() as folder:
            self.assert_fails(typ=edited(folder, "flow_summary_typ.rpt", "section power\n", ""))
        with TemporaryDirectory() as folder:
            self.assert_fails(typ=edited(folder, "flow_summary_typ.rpt", "Power (Watts)", ""))

    def test_markers_against_the_routers_count(self):
        self.assert_fails(drc=CASES / "flow_route_drc_two.rpt")
        self.assert_fails(route_log=CASES / "flow_route_two.log")
        with TemporaryDirectory() as folder:
            self.assert_fails(drc=edited(folder, "flow_route_drc_two.rpt", "\tbbox", "bbox"),
                              route_log=CASES / "flow_route_two.log")
        with TemporaryDirectory() as folder:
            self.assert_fails(route_log=edited(folder, "flow_route_clean.log", "DRT-0199", "DRT-0000"))

    def test_antenna_check_missing_fails(self):
        with TemporaryDirectory() as folder:
            self.assert_fails(sta_log=edited(folder, "flow_sta_typ.log",
                                             "[INFO ANT-0001] Found 0 pin violations.\n", ""))


class BridgeDelays(unittest.TestCase):
    def test_known_answers(self):
        table = bridge_delays.delays(CASES / "flow_bridges_slow.rpt", "slow")
        # inputs: one delay for both edges, the mean of the buffers' rise and fall (100 to 400 ps)
        self.assertAlmostEqual(table["in_rise"], 250.0, places=6)
        self.assertAlmostEqual(table["in_fall"], 250.0, places=6)
        # frame: 1000 ps at the pin less the input bridge, the d_cosim instance's 100 ps and half a
        # 100 ps ramp
        self.assertAlmostEqual(table["frame_ramp_rise"], 100.0, places=6)
        self.assertAlmostEqual(table["frame_ramp_fall"], 200.0, places=6)
        self.assertAlmostEqual(table["frame_rise"], 1000 - 250 - 100 - 50, places=6)
        self.assertAlmostEqual(table["frame_fall"], 1200 - 250 - 100 - 100, places=6)
        self.assertAlmostEqual(table["candidate_spread"], 1250 - 1175, places=6)
        # candidates: the latest pin after dec's rise, 1500 (rise) and 1600 (fall) ps, less the
        # input bridge, 100 ps and half a 50 or 100 ps ramp
        self.assertAlmostEqual(table["candidate_rise"], 1500 - 250 - 100 - 25, places=6)
        self.assertAlmostEqual(table["candidate_fall"], 1600 - 250 - 100 - 50, places=6)
        self.assertAlmostEqual(table["earliest_pin_rise"], 900.0, places=6)
        self.assertAlmostEqual(table["earliest_pin_fall"], 800.0, places=6)

    def test_dec_shift_at_typical(self):
        # at typical dec, k1 and k0 reach the instance 400 ps later, and the candidates' buffer
        # gives it back; the frame outputs keep theirs
        with TemporaryDirectory() as folder:
            path = edited(folder, "flow_bridges_slow.rpt", "corner slow", "corner typ")
            table = bridge_delays.delays(path, "typ")
        self.assertAlmostEqual(table["dec_in"], 250.0 + 400.0, places=6)
        self.assertAlmostEqual(table["candidate_rise"], 1500 - 250 - 400 - 100 - 25, places=6)
        self.assertAlmostEqual(table["frame_rise"], 1000 - 250 - 100 - 50, places=6)
        self.assertAlmostEqual(bridge_delays.delays(CASES / "flow_bridges_slow.rpt", "slow")["dec_in"], 250.0,
                               places=6)

    def test_latest_candidate_wins_in_either_order(self):
        for port in ("cand[143]", "cand[4]"):
            with TemporaryDirectory() as folder:
                path = edited(folder, "flow_bridges_slow.rpt",
                              f"candidate {port} rise 1.5000", f"candidate {port} rise 1.7000")
                table = bridge_delays.delays(path, "slow")
                self.assertAlmostEqual(table["candidate_rise"], 1700 - 250 - 100 - 25, places=6)
                self.assertAlmostEqual(table["latest_pin_rise"], 1700.0, places=6)
                self.assertAlmostEqual(table["candidate_fall"], 1600 - 250 - 100 - 50, places=6)

    def test_deck_gets_each_corner_in_its_place(self):
        table = {
            "slow": {key: 300.0 + n for n, (_, _, key) in enumerate(bridge_delays.FIELDS)},
            "typ": {key: 200.0 + n for n, (_, _, key) in enumerate(bridge_delays.FIELDS)},
            "fast": {key: 100.0 + n for n, (_, _, key) in enumerate(bridge_delays.FIELDS)},
        }
        deck = bridge_delays.write_deck((CASES / "flow_bridges_deck.sp").read_text(), table)
        self.assertIn("+ fall_delay={vdd < 1.14 ? 301.0p : vdd < 1.26 ? 201.0p : 101.0p})", deck)
        self.assertIn(".model seq_ff d_buffer(rise_delay={vdd < 1.14 ? 304.0p : vdd < 1.26 ? 204.0p : 104.0p}",
                      deck)
        self.assertIn("+ t_fall={vdd < 1.14 ? 311.0p : vdd < 1.26 ? 211.0p : 111.0p})", deck)
        # seq_in takes one delay for both edges
        self.assertIn(".model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2}\n"
                      "+ rise_delay={vdd < 1.14 ? 300.0p : vdd < 1.26 ? 200.0p : 100.0p}\n"
                      "+ fall_delay={vdd < 1.14 ? 301.0p : vdd < 1.26 ? 201.0p : 101.0p})", deck)
        self.assertNotIn(" 1.0p", deck)

    def test_deck_without_a_parameter_fails(self):
        text = (CASES / "flow_bridges_deck.sp").read_text()
        table = {corner: {key: 1.0 for _, _, key in bridge_delays.FIELDS} for corner in bridge_delays.CORNERS}
        with self.assertRaises(bridge_delays.BadReport):
            bridge_delays.write_deck(text.replace("+ t_rise={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}\n", "", 1),
                                     table)
        with self.assertRaises(bridge_delays.BadReport):
            bridge_delays.write_deck(text + ".model seq_in adc_bridge()\n", table)

    def test_ready_known_answers(self):
        table = bridge_delays.delays(CASES / "flow_bridges_slow.rpt", "slow")
        # rdy at 1800 (rise) and 1900 (fall) ps after dec's rise, less the input bridge, 100 ps and
        # half a 100 or 200 ps ramp
        self.assertAlmostEqual(table["ready_ramp_rise"], 100.0, places=6)
        self.assertAlmostEqual(table["ready_ramp_fall"], 200.0, places=6)
        self.assertAlmostEqual(table["ready_rise"], 1800 - 250 - 100 - 50, places=6)
        self.assertAlmostEqual(table["ready_fall"], 1900 - 250 - 100 - 100, places=6)
        # rdy's earliest crossing (1750 ps) and its 200 ps cover against the later end of the
        # latest candidate's ramp
        end = max(1500 + table["candidate_ramp_rise"] / 2, 1600 + table["candidate_ramp_fall"] / 2)
        self.assertAlmostEqual(table["ready_lag"], 1750 + 200 - end, places=6)
        self.assertGreater(table["ready_lag"], 0)
        self.assertAlmostEqual(table["ready_clamp"], 0.0, places=6)

    def test_ready_clamped_at_typical(self):
        # at typical dec's bridge is 400 ps longer; a rdy 700 ps after dec leaves -100 ps for its
        # buffer, which is set to 1 ps and reported; one 200 ps after dec is a garbled report
        with TemporaryDirectory() as folder:
            path = edited(folder, "flow_bridges_slow.rpt", "corner slow", "corner typ")
            path.write_text(path.read_text().replace("ready rdy rise 1.8000", "ready rdy rise 0.7000")
                            .replace("earliest_rise 1.7500", "earliest_rise 0.6500"))
            table = bridge_delays.delays(path, "typ")
            self.assertAlmostEqual(table["ready_rise"], 1.0, places=6)
            self.assertAlmostEqual(table["ready_clamp"], 101.0, places=6)
            path.write_text(path.read_text().replace("ready rdy rise 0.7000", "ready rdy rise 0.2000")
                            .replace("earliest_rise 0.6500", "earliest_rise 0.1500"))
            with self.assertRaises(bridge_delays.BadReport):
                bridge_delays.delays(path, "typ")

    def test_ready_lag_takes_the_earlier_edge_in_either_order(self):
        for old, new in (("earliest_rise 1.7500", "earliest_rise 1.6500"),
                         ("earliest_fall 1.8500", "earliest_fall 1.6500")):
            with TemporaryDirectory() as folder:
                table = bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", old, new), "slow")
            end = max(1500 + table["candidate_ramp_rise"] / 2, 1600 + table["candidate_ramp_fall"] / 2)
            self.assertAlmostEqual(table["ready_lag"], 1650 + 200 - end, places=6)

    def test_rdy_before_the_latest_candidate_fails_the_check(self):
        with TemporaryDirectory() as folder:
            folder = Path(folder)
            deck = folder / "deck.sp"
            deck.write_text((CASES / "flow_bridges_deck.sp").read_text())
            text = (CASES / "flow_bridges_slow.rpt").read_text()
            for corner in bridge_delays.CORNERS:
                (folder / "sta" / corner).mkdir(parents=True)
                (folder / "sta" / corner / "bridges.rpt").write_text(text.replace("corner slow", f"corner {corner}"))
            self.assertEqual(bridge_delays.main([str(folder), "--deck", str(deck)]), 0)
            report = folder / "sta" / "typ" / "bridges.rpt"
            report.write_text(report.read_text().replace("earliest_rise 1.7500", "earliest_rise 1.3500"))
            self.assertEqual(bridge_delays.main([str(folder), "--deck", str(deck)]), 1)

    def test_bad_ready_lines_fail(self):
        line = ("ready rdy rise 1.8000 slew 0.0600 fall 1.9000 slew 0.1200 earliest_rise 1.7500 earliest_fall 1.8500"
                " cover 0.2000\n")
        for old, new in ((line, ""),
                         (line, line * 2),
                         ("ready rdy rise 1.8000", "ready rdy rise 1.8O00"),
                         (" cover 0.2000", ""),
                         (" cover 0.2000", " cover -0.2000"),
                         ("earliest_rise 1.7500", "earliest_rise 1.9500"),
                         ("ready rdy rise 1.8000", "ready rdy rise 0.3000")):
            with TemporaryDirectory() as folder:
                with self.assertRaises(bridge_delays.BadReport):
                    bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", old, new), "slow")

    def test_bad_earliest_lines_fail(self):
        for old, new in (("earliest rise 0.9000 fall 0.8000\n", ""),
                         ("earliest rise 0.9000 fall 0.8000\n", "earliest rise 0.9000 fall 0.8000\n" * 2),
                         ("earliest rise 0.9000", "earliest rise 0.9O00"),
                         ("earliest rise 0.9000", "earliest rise 1.9000"),
                         ("fall 0.8000", "fall -0.1000")):
            with TemporaryDirectory() as folder:
                with self.assertRaises(bridge_delays.BadReport):
                    bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", old, new), "slow")

    def test_bad_reports_fail(self):
        with self.assertRaises(bridge_delays.BadReport):
            bridge_delays.delays(CASES / "flow_no_such_report.rpt", "slow")
        with self.assertRaises(bridge_delays.BadReport):
            bridge_delays.delays(CASES / "flow_bridges_slow.rpt", "fast")
        with TemporaryDirectory() as folder:
            with self.assertRaises(bridge_delays.BadReport):
                bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", "frame msb", "frame"), "slow")
        with TemporaryDirectory() as folder:
            with self.assertRaises(bridge_delays.BadReport):
                bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", "constant cand[0]\n", ""), "slow")
        with TemporaryDirectory() as folder:
            with self.assertRaises(bridge_delays.BadReport):
                bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt", "rise 0.1000", "rise 0.1O00"), "slow")
        with TemporaryDirectory() as folder:
            # an output earlier than its own input bridge is a garbled report
            with self.assertRaises(bridge_delays.BadReport):
                bridge_delays.delays(edited(folder, "flow_bridges_slow.rpt",
                                            "frame msb rise 1.0000", "frame msb rise 0.1000"), "slow")


if __name__ == "__main__":
    unittest.main()
