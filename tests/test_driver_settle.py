"""Known-answer tests of benches/driver_settle.py (the driver bench's figures).

Each test writes a synthetic driver.dat (strobes, outcome lines s0..s3, sel, plates) into tests/cases/driver_settle/ with plates that settle
exponentially at known delays and time constants, runs the script as the bench does, and checks
the printed figures. The tables (about 1 MB each) are removed after each test. Run: python3 -m unittest discover -s tests -p 'test_driver_settle.py'
"""
import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "driver_settle.py")
CASES = os.path.join(ROOT, "tests", "cases", "driver_settle")

VDD, VREF, VCM = 1.2, 1.0, 0.5
STROBE_NS = [2.5, 4.6, 6.7, 8.8]          # cmpM's strobe of each decision rises here (30 ps ramp)
SEL_DELAY_NS = 0.2                        # sel rises this much after cmpM (same ramp)
S_DELAY_NS = 0.09                         # the outcome line s_k rises this much after its later strobe
OUTCOME = [3, 0, 2, 1]                    # k of each decision: M=1 A=1; M=0 B=0; M=1 A=0; M=0 B=1
STATES = ["UP", "MID", "DOWN", "MID"]     # the bench's sequence
BANDS = {1: 3.9e-3, 2: 15.6e-3, 3: 62e-3}
STEP_NS = 0.004


def ramp(t, start, width=0.03):
    """0 before start, 1 after start + width, linear between (t, start in ns)."""
    return min(1.0, max(0.0, (t - start) / width))


def target(state, side):
    up = {"p": VREF, "n": 0.0}
    return {"UP": up[side], "DOWN": VREF - up[side], "MID": VCM}[state]


def plate(t, side, delays, taus):
    """Exponential moves: from each decision's strobe + delay, toward the new state."""
    value = VCM
    for n, t0 in enumerate(STROBE_NS):
        start = t0 + delays[n]
        if t < start:
            break
        goal = target(STATES[n], side)
        stop = STROBE_NS[n + 1] + delays[n + 1] if n + 1 < len(STROBE_NS) else None
        if stop is not None and t >= stop:
            value = goal + (value - goal) * math.exp(-(stop - start) / taus[n])
            continue
        return goal + (value - goal) * math.exp(-(t - start) / taus[n])
    return value


def write_case(name, delays=None, taus=None, shoot=None, drop=None, garble=False, sel=True, wrong=None,
               late=None, s_lines=True, pg_current=-2e-3):
    """delays/taus: {(seg, side): [4 values in ns]}; shoot: {column: peak A}; drop: a column to leave
    out; wrong: (seg, side, decision) whose plate goes to the opposite rail instead; late:
    {decision: (comparator "a" or "b", ns after cmpM)} moves that comparator's strobe (by default
    cmpA and cmpB rise 0.1 ns before cmpM); s_lines False: no outcome line rises."""
    delays = delays or {}
    taus = taus or {}
    shoot = shoot or {}
    late = late or {}
    names = ["time", "v(vdda_pg)", "v(vref_src)", "v(vcm_src)", "v(dpa)", "v(dna)", "v(dpm)", "v(dnm)",
             "v(dpb)", "v(dnb)", "v(sel)", "v(clk_s)", "v(trk)", "v(s0)", "v(s1)", "v(s2)", "v(s3)"]
    names += [f"v(bot{s}{g})" for g in (1, 2, 3) for s in "pn"]
    names += [f"i(vs{g})" for g in (1, 2, 3)] + ["i(vpg)"]
    names += [f"sh{g}{s}" for g in (1, 2, 3) for s in "pn"]
    if drop:
        names.remove(drop)
    rows = []
    steps = int(11.0 / STEP_NS)
    for i in range(steps + 1):
        t = i * STEP_NS
        row = {"time": t * 1e-9, "v(vdda_pg)": VDD, "v(vref_src)": VREF, "v(vcm_src)": VCM}
        # strobes: dpm/dnm alternate, A and B rise 0.1 ns before M unless late says otherwise
        m = [(1, 0), (0, 1), (1, 0), (0, 1)]
        level = {k: 0.0 for k in ("v(dpa)", "v(dna)", "v(dpm)", "v(dnm)", "v(dpb)", "v(dnb)")}
        outcome = {k: 0.0 for k in range(4)}
        for n, t0 in enumerate(STROBE_NS):
            start = {"a": t0 - 0.1, "b": t0 - 0.1}
            if n in late:
                start[late[n][0]] = t0 + late[n][1]
            on = ramp(t, t0) * (1 - ramp(t, t0 + 0.6))
            level["v(dpm)" if m[n][0] else "v(dnm)"] += on * VDD
            level["v(dpa)" if n < 2 else "v(dna)"] += ramp(t, start["a"]) * (1 - ramp(t, t0 + 0.6)) * VDD
            level["v(dnb)" if n < 2 else "v(dpb)"] += ramp(t, start["b"]) * (1 - ramp(t, t0 + 0.6)) * VDD
            partner = "a" if OUTCOME[n] >= 2 else "b"
            decisive = max(t0, start[partner])
            outcome[OUTCOME[n]] += ramp(t, decisive + S_DELAY_NS) * (1 - ramp(t, t0 + 0.62)) * VDD
        row.update(level)
        for k in range(4):
            row[f"v(s{k})"] = outcome[k] if s_lines else 0.0
        row["v(sel)"] = VDD * sum(ramp(t, t0 + SEL_DELAY_NS) * (1 - ramp(t, t0 + 0.7)) for t0 in STROBE_NS) if sel else 0.0
        row["v(clk_s)"] = VDD * ramp(t, 1.0)
        row["v(trk)"] = VDD * (1 - ramp(t, 1.05) + ramp(t, 9.5))
        for g in (1, 2, 3):
            for s in "pn":
                d = delays.get((g, s), [0.3] * 4)
                tau = taus.get((g, s), [0.05] * 4)
                v = plate(t, s, d, tau)
                if wrong and wrong[:2] == (g, s) and STROBE_NS[wrong[2]] + d[wrong[2]] <= t:
                    v = VREF - v if STATES[wrong[2]] != "MID" else v + 0.3
                row[f"v(bot{s}{g})"] = v
            row[f"i(vs{g})"] = -1e-3 if 2.3 <= t <= 10.0 else 0.0
        row["i(vpg)"] = pg_current if 2.3 <= t <= 10.0 else 0.0
        for g in (1, 2, 3):
            for s in "pn":
                key = f"sh{g}{s}"
                row[key] = shoot.get(key, 0.0) if abs(t - 5.0) < 0.01 else 1e-9
        rows.append(row)
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".dat")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for n, row in enumerate(rows):
            words = [f"{row[k]:.10e}" for k in names]
            if garble and n == len(rows) // 2:
                words[3] = "1.0e-3x"
            handle.write(" ".join(words) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note:")]
    return done.returncode, values, notes


def expected_settle(delay, tau, swing, band):
    """Settle time counted from the strobe crossing vdda/2, 15 ps into its 30 ps ramp."""
    return delay - 0.015 + tau * math.log(swing / band)


class Cleaned(unittest.TestCase):
    def tearDown(self):
        if os.path.isdir(CASES):
            for name in os.listdir(CASES):
                if name.endswith(".dat"):
                    os.remove(os.path.join(CASES, name))


class KnownAnswer(Cleaned):
    def test_settle_times_and_figures(self):
        delays = {(1, "p"): [0.30, 0.35, 0.30, 0.35], (1, "n"): [0.30, 0.35, 0.30, 0.35]}
        taus = {(1, "p"): [0.10, 0.14, 0.10, 0.14], (1, "n"): [0.05, 0.05, 0.05, 0.05]}
        code, values, notes = run(write_case("known", delays, taus))
        self.assertEqual(code, 0)
        self.assertEqual(notes, [])
        # S1 p side: 0.5 V moves (MID<->UP) then 0.5 V, 0.5 V, 0.5 V; it is the slower side
        up = expected_settle(0.30, 0.10, 0.5, BANDS[1])
        mid = expected_settle(0.35, 0.14, 0.5, BANDS[1])
        self.assertAlmostEqual(values["t_up_s1_ns"], up, delta=0.01)
        self.assertAlmostEqual(values["t_mid_s1_ns"], mid, delta=0.01)
        self.assertAlmostEqual(values["t_dn_s1_ns"], up, delta=0.01)
        self.assertAlmostEqual(values["t_dm_s1_ns"], mid, delta=0.01)
        # S3's wider band gives a shorter time for the same default move (delay 0.3, tau 50 ps)
        self.assertAlmostEqual(values["t_up_s3_ns"], expected_settle(0.3, 0.05, 0.5, BANDS[3]), delta=0.01)
        self.assertAlmostEqual(values["t_sel_ps"], SEL_DELAY_NS * 1e3, delta=2)
        self.assertAlmostEqual(values["t_s_ps"], S_DELAY_NS * 1e3, delta=2)
        self.assertAlmostEqual(values["t_loop_ns"], mid, delta=0.01)
        self.assertAlmostEqual(values["t_loop_s_ns"], mid - S_DELAY_NS, delta=0.01)
        self.assertAlmostEqual(values["t_trk_ps"], 50, delta=2)
        # 1 mA at 1.2 V from 2.3 ns (the window starts 0.2 ns before the first strobe) to 10 ns:
        # 9.24 pJ over four moves; phase_gen 2 mA: twice that per decision
        self.assertAlmostEqual(values["e_move_s1_fj"], 1.2e-3 * 7.7e-9 / 4 * 1e15, delta=15)
        self.assertAlmostEqual(values["e_dec_pg_fj"], 2.4e-3 * 7.7e-9 / 4 * 1e15, delta=30)
        self.assertLess(values["shoot_ua"], 0.01)

    def test_third_comparator_late_does_not_count(self):
        # in every decision the comparator that does not decide the outcome rises 0.05 ns after
        # cmpM: the settle times still count from cmpM, and t_sel from that late strobe
        late = {0: ("b", 0.05), 1: ("a", 0.05), 2: ("b", 0.05), 3: ("a", 0.05)}
        code, values, _ = run(write_case("third_late", late=late))
        self.assertEqual(code, 0)
        base = expected_settle(0.3, 0.05, 0.5, BANDS[1])
        self.assertAlmostEqual(values["t_mid_s1_ns"], base, delta=0.01)
        self.assertAlmostEqual(values["t_dn_s1_ns"], base, delta=0.01)
        self.assertAlmostEqual(values["t_s_ps"], S_DELAY_NS * 1e3, delta=2)
        self.assertAlmostEqual(values["t_sel_ps"], (SEL_DELAY_NS - 0.05) * 1e3, delta=2)

    def test_partner_later_than_m_is_the_reference(self):
        # decision 1 (k = 3): cmpA 0.1 ns after cmpM is the decisive strobe, so the same plate move
        # counts 0.1 ns less; decision 4 (k = 1): cmpB 0.1 ns after cmpM, the same
        code, values, _ = run(write_case("partner_late", late={0: ("a", 0.1), 3: ("b", 0.1)}))
        self.assertEqual(code, 0)
        base = expected_settle(0.3, 0.05, 0.5, BANDS[2])
        self.assertAlmostEqual(values["t_up_s2_ns"], base - 0.1, delta=0.01)
        self.assertAlmostEqual(values["t_dm_s2_ns"], base - 0.1, delta=0.01)
        self.assertAlmostEqual(values["t_mid_s2_ns"], base, delta=0.01)

    def test_worst_side_in_both_orders(self):
        slow, fast = [0.5] * 4, [0.2] * 4
        tau = [0.05] * 4
        _, first, _ = run(write_case("p_slower", {(2, "p"): slow, (2, "n"): fast}, {(2, "p"): tau, (2, "n"): tau}))
        _, second, _ = run(write_case("n_slower", {(2, "p"): fast, (2, "n"): slow}, {(2, "p"): tau, (2, "n"): tau}))
        want = expected_settle(0.5, 0.05, 0.5, BANDS[2])
        self.assertAlmostEqual(first["t_up_s2_ns"], want, delta=0.01)
        self.assertAlmostEqual(second["t_up_s2_ns"], want, delta=0.01)

    def test_worst_segment_in_both_orders(self):
        tau = [0.05] * 4
        _, a, _ = run(write_case("s1_slower", {(1, "p"): [0.6] * 4}, {(1, "p"): tau}))
        _, b, _ = run(write_case("s3_slower", {(3, "n"): [0.9] * 4}, {(3, "n"): tau}))
        self.assertAlmostEqual(a["t_loop_ns"], expected_settle(0.6, 0.05, 0.5, BANDS[1]), delta=0.01)
        self.assertAlmostEqual(b["t_loop_ns"], expected_settle(0.9, 0.05, 0.5, BANDS[3]), delta=0.01)

    def test_shoot_through_peak_in_both_orders(self):
        _, a, _ = run(write_case("shoot_a", shoot={"sh1p": 5e-6, "sh3n": 2e-6}))
        _, b, _ = run(write_case("shoot_b", shoot={"sh1p": 2e-6, "sh3n": 5e-6}))
        self.assertAlmostEqual(a["shoot_ua"], 5, delta=0.01)
        self.assertAlmostEqual(b["shoot_ua"], 5, delta=0.01)

    def test_wrong_state_is_a_miss_not_a_pass(self):
        # decision 1 drives botp1 to vss instead of vref (a swapped sign): its time is the whole
        # window and a note says so; the next move cannot be timed either
        code, values, notes = run(write_case("wrong_sign", wrong=(1, "p", 0)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["t_up_s1_ns"], STROBE_NS[1] - STROBE_NS[0], delta=0.01)
        self.assertTrue(any("botp1" in note for note in notes))


class BadInput(Cleaned):
    def test_missing_file(self):
        code, values, _ = run(os.path.join(CASES, "no_such_file.dat"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_garbled_number(self):
        code, values, _ = run(write_case("garbled", garble=True))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_column(self):
        code, values, _ = run(write_case("no_botn2", drop="v(botn2)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_no_outcome_line(self):
        code, values, _ = run(write_case("no_s", s_lines=False))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_phase_gen_current(self):
        code, values, _ = run(write_case("no_vpg", drop="i(vpg)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_no_sel_edge(self):
        code, values, _ = run(write_case("no_sel", sel=False))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_truncated_file(self):
        os.makedirs(CASES, exist_ok=True)
        path = os.path.join(CASES, "truncated.dat")
        with open(path, "w") as handle:
            handle.write("time v(sel)\n")
        code, values, _ = run(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
