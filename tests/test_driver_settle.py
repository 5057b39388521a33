"""Known-answer tests of benches/driver_settle.py (the driver bench's figures).

Each test writes a synthetic driver.dat (strobes, msb, outcome lines s0..s3, dec, bottom plates and top-plate residues) into tests/cases/driver_settle/ with plates that settle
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

VDD, VREF, VCM, VBST = 1.2, 1.0, 0.5, 1.3
STROBE_NS = [2.5, 4.6, 6.7, 8.8]          # cmpM's strobe of each decision rises here (30 ps ramp)
S_DELAY_NS = 0.09                         # the outcome line s_k rises this much after its decisive strobe
DEC_DELAY_NS = 0.15                       # dec rises this much after the outcome line (same ramp)
OUTCOME = [3, 0, 2, 1]                    # k of each decision: M=1 (msb high); M=0 B=0; M=1 A=0; M=0 B=1
MSB_FALL_NS = 3.2                         # msb falls after decision 1, the MSB cycle
TRK_NS = 1.05                             # trk falls here (30 ps ramp), the sampling edge
HZ_FROM = {"p": 0.15, "n": 1.05}          # the hz element's plates while tracking
STATES = ["UP", "MID", "DOWN", "MID"]     # the bench's sequence
BANDS = {1: 7.8e-3, 2: 31.2e-3, 3: 125e-3}  # on botp - botn
STEP_NS = 0.004
DEFAULT_MOVE = (0.3, 0.05, 0.5)           # a plate's (delay, tau, swing) unless a test says otherwise
RESIDUE_BAND = 1.8e-3                     # on tap - tan and tbp - tbn
# each DAC's residue after decisions 1..4 (V), reached from s_k + delay with tau
RESIDUE_LEVELS = {"a": [0.87, 0.0, -0.87, 0.0], "b": [0.69, 0.0, -0.69, 0.0]}
DEFAULT_RESIDUE = (0.2, 0.05)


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


def hz_plate(t, side, delay, tau):
    """The hz element's plate: at its input level until trk's crossing + delay, then toward vcm."""
    start = TRK_NS + 0.015 + delay
    if tau is None or t < start:
        return HZ_FROM[side]
    return VCM + (HZ_FROM[side] - VCM) * math.exp(-(t - start) / tau)


def residue(t, levels, starts, moves, bump=None):
    """A DAC's residue: exponential moves toward levels[n] from starts[n] + delay; bump (start,
    width, height) adds a rectangular step on top (ns, V)."""
    value = 0.0
    for n, start in enumerate(starts):
        delay, tau = moves[n]
        begin = start + delay
        if t < begin:
            break
        end = starts[n + 1] + moves[n + 1][0] if n + 1 < len(starts) else None
        span = (min(t, end) if end is not None else t) - begin
        value = levels[n] + (value - levels[n]) * math.exp(-span / tau)
    if bump and bump[0] <= t < bump[0] + bump[1]:
        value += bump[2]
    return value


def write_case(name, delays=None, taus=None, shoot=None, drop=None, garble=False, dec=True, wrong=None,
               late=None, s_lines=True, pg_current=-2e-3, boost=None, hz=None, msb_fall=MSB_FALL_NS,
               outcome=None, hz_move=None, offset=None, residue_moves=None, bump=None, rail=None):
    """delays/taus: {(seg, side): [4 values in ns]}; shoot: {column: peak A}; drop: a column to leave
    out; wrong: (seg, side, decision) whose plate goes to the opposite rail instead; late:
    {decision: (comparator "a" or "b", ns after cmpM)} moves that comparator's strobe (by default
    cmpA and cmpB rise 0.1 ns before cmpM, except in decision 1 where they do not fire);
    s_lines False: no outcome line rises; msb_fall: when msb falls (ns); outcome: the k of each
    decision; hz_move: {side: (delay, tau)} of the hz element's return, tau None for none;
    offset: {(seg, side): volts} added to that plate from decision 2's strobe on;
    residue_moves: {dac: [(delay from s_k, tau) of decisions 1..4]}; bump: {dac: (start, width,
    height)} added to that residue; rail: the boost rail's voltage as a function of t (ns)."""
    rail = rail or (lambda t: VBST)
    offset = offset or {}
    delays = delays or {}
    taus = taus or {}
    shoot = shoot or {}
    late = late or {}
    boost = boost or {}
    hz = hz or {}
    outcome = outcome or OUTCOME
    hz_move = hz_move or {}
    names = ["time", "v(vdda_pg)", "v(vref_src)", "v(vcm_src)", "v(vbst)", "v(dpa)", "v(dna)", "v(dpm)", "v(dnm)",
             "v(dpb)", "v(dnb)", "v(dec)", "v(msb)", "v(clk_s)", "v(trk)", "v(s0)", "v(s1)", "v(s2)", "v(s3)"]
    names += [f"v(bot{s}{g})" for g in (1, 2, 3) for s in "pn"] + ["v(botp5)", "v(botn5)"]
    names += ["v(tap)", "v(tan)", "v(tbp)", "v(tbn)"]
    residue_moves = residue_moves or {}
    bump = bump or {}
    s_cross = []
    for n, t0 in enumerate(STROBE_NS):
        start = {"a": t0 - 0.1, "b": t0 - 0.1} if n else {"a": None, "b": None}
        if n in late:
            start[late[n][0]] = t0 + late[n][1]
        partner = "a" if outcome[n] >= 2 else "b"
        decisive = t0 if t0 < msb_fall or start[partner] is None else max(t0, start[partner])
        s_cross.append(decisive + S_DELAY_NS + 0.015)
    names += [f"i(vs{g})" for g in (1, 2, 3)] + ["i(vpg)", "i(vhzp)", "i(vhzn)"] + [f"ib{g}" for g in (1, 2, 3)]
    names += [f"sh{g}{s}" for g in (1, 2, 3) for s in "pn"] + [f"shr{g}{s}" for g in (1, 2, 3) for s in "pn"]
    if drop:
        names.remove(drop)
    rows = []
    steps = int(11.0 / STEP_NS)
    for i in range(steps + 1):
        t = i * STEP_NS
        row = {"time": t * 1e-9, "v(vdda_pg)": VDD, "v(vref_src)": VREF, "v(vcm_src)": VCM, "v(vbst)": rail(t)}
        # strobes: dpm/dnm alternate, A and B rise 0.1 ns before M unless late says otherwise; in
        # decision 1 (msb high) they do not fire unless late names them
        m = [(1, 0), (0, 1), (1, 0), (0, 1)]
        level = {k: 0.0 for k in ("v(dpa)", "v(dna)", "v(dpm)", "v(dnm)", "v(dpb)", "v(dnb)")}
        lines = {k: 0.0 for k in range(4)}
        dec_level = 0.0
        for n, t0 in enumerate(STROBE_NS):
            start = {"a": t0 - 0.1, "b": t0 - 0.1} if n else {"a": None, "b": None}
            if n in late:
                start[late[n][0]] = t0 + late[n][1]
            on = ramp(t, t0) * (1 - ramp(t, t0 + 0.6))
            level["v(dpm)" if m[n][0] else "v(dnm)"] += on * VDD
            for cmp, pin in (("a", "v(dpa)" if n < 2 else "v(dna)"), ("b", "v(dnb)" if n < 2 else "v(dpb)")):
                if start[cmp] is not None:
                    level[pin] += ramp(t, start[cmp]) * (1 - ramp(t, t0 + 0.6)) * VDD
            partner = "a" if outcome[n] >= 2 else "b"
            decisive = t0 if t0 < msb_fall or start[partner] is None else max(t0, start[partner])
            lines[outcome[n]] += ramp(t, decisive + S_DELAY_NS) * (1 - ramp(t, t0 + 0.62)) * VDD
            dec_level += ramp(t, decisive + S_DELAY_NS + DEC_DELAY_NS) * (1 - ramp(t, t0 + 0.7)) * VDD
        row.update(level)
        for k in range(4):
            row[f"v(s{k})"] = lines[k] if s_lines else 0.0
        row["v(dec)"] = dec_level if dec else 0.0
        row["v(msb)"] = VDD * (1 - ramp(t, msb_fall, 0.08))
        row["v(clk_s)"] = VDD * ramp(t, 1.0)
        row["v(trk)"] = VDD * (1 - ramp(t, TRK_NS) + ramp(t, 9.5))
        for side in "pn":
            row[f"v(bot{side}5)"] = hz_plate(t, side, *hz_move.get(side, (0.1, 0.05)))
        for dac in "ab":
            r = residue(t, RESIDUE_LEVELS[dac], s_cross, residue_moves.get(dac, [DEFAULT_RESIDUE] * 4), bump.get(dac))
            row[f"v(t{dac}p)"] = 0.6 + r / 2
            row[f"v(t{dac}n)"] = 0.6 - r / 2
        for g in (1, 2, 3):
            for s in "pn":
                d = delays.get((g, s), [0.3] * 4)
                tau = taus.get((g, s), [0.05] * 4)
                v = plate(t, s, d, tau)
                if wrong and wrong[:2] == (g, s) and STROBE_NS[wrong[2]] + d[wrong[2]] <= t:
                    v = VREF - v if STATES[wrong[2]] != "MID" else v + 0.3
                if t >= STROBE_NS[1]:
                    v += offset.get((g, s), 0.0)
                row[f"v(bot{s}{g})"] = v
            row[f"i(vs{g})"] = -1e-3 if 2.3 <= t <= 10.0 else 0.0
        row["i(vpg)"] = pg_current if 2.3 <= t <= 10.0 else 0.0
        for g in (1, 2, 3):
            row[f"ib{g}"] = boost.get(g, 0.0) if 2.3 <= t <= 10.0 else 0.0
        for key in ("i(vhzp)", "i(vhzn)"):
            row[key] = hz.get(key, 0.0) if 10.5 <= t <= 10.9 else 1e-9
        for g in (1, 2, 3):
            for s in "pn":
                for key in (f"sh{g}{s}", f"shr{g}{s}"):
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


def expected_settle(delay, tau, swing, band, other=None):
    """Settle time of botp - botn, counted from the strobe crossing vdda/2 (15 ps into its ramp).

    The two plates move in opposite directions, so their remaining errors add. Both move swing
    with (delay, tau) unless other gives the second plate's (delay, tau, swing)."""
    other = other or (delay, tau, swing)

    def error(t):
        return sum(s * math.exp(-max(0.0, t - d) / x) for d, x, s in ((delay, tau, swing), other))

    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > band else (low, middle)
    return high - 0.015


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
        # S1: 0.5 V moves on each plate, the p side the slower
        up = expected_settle(0.30, 0.10, 0.5, BANDS[1], (0.30, 0.05, 0.5))
        mid = expected_settle(0.35, 0.14, 0.5, BANDS[1], (0.35, 0.05, 0.5))
        self.assertAlmostEqual(values["t_up_s1_ns"], up, delta=0.01)
        self.assertAlmostEqual(values["t_mid_s1_ns"], mid, delta=0.01)
        self.assertAlmostEqual(values["t_dn_s1_ns"], up, delta=0.01)
        self.assertAlmostEqual(values["t_dm_s1_ns"], mid, delta=0.01)
        # S3's wider band gives a shorter time for the same default move (delay 0.3, tau 50 ps)
        self.assertAlmostEqual(values["t_up_s3_ns"], expected_settle(0.3, 0.05, 0.5, BANDS[3]), delta=0.01)
        self.assertAlmostEqual(values["t_dec_ps"], (S_DELAY_NS + DEC_DELAY_NS) * 1e3, delta=2)
        self.assertAlmostEqual(values["t_s_ps"], S_DELAY_NS * 1e3, delta=2)
        self.assertAlmostEqual(values["t_loop_ns"], mid, delta=0.01)
        self.assertAlmostEqual(values["t_loop_s_ns"], mid - S_DELAY_NS, delta=0.01)
        self.assertAlmostEqual(values["t_trk_ps"], 50, delta=2)
        # 1 mA at 1.2 V from 2.3 ns (the window starts 0.2 ns before the first strobe) to 10 ns:
        # 9.24 pJ over four moves; phase_gen 2 mA: twice that per decision
        self.assertAlmostEqual(values["e_move_s1_fj"], 1.2e-3 * 7.7e-9 / 4 * 1e15, delta=15)
        self.assertAlmostEqual(values["e_dec_pg_fj"], 2.4e-3 * 7.7e-9 / 4 * 1e15, delta=30)
        self.assertLess(values["shoot_ua"], 0.01)

    def test_residue_settle_from_the_outcome_line(self):
        # DAC B's MSB move: 0.69 V from s3 + 0.3 ns with tau 80 ps, so 0.3 + 0.08 ln(0.69 / 1.8 mV)
        # after s3; DAC A the default move (0.87 V, 0.2 ns, 50 ps), faster
        moves = {"b": [(0.3, 0.08)] + [DEFAULT_RESIDUE] * 3}
        code, values, notes = run(write_case("residue", residue_moves=moves))
        self.assertEqual(code, 0)
        self.assertEqual(notes, [])
        msb = 0.3 + 0.08 * math.log(0.69 / RESIDUE_BAND)
        self.assertAlmostEqual(values["t_res_msb_ns"], msb, delta=0.01)
        self.assertAlmostEqual(values["t_res_s_ns"], msb, delta=0.01)

    def test_residue_worst_dac_in_both_orders(self):
        # decision 3 slow on one DAC: t_res_s_ns takes it whichever DAC it is; t_res_msb_ns reads
        # DAC B's decision 1 only
        slow = [DEFAULT_RESIDUE] * 2 + [(0.5, 0.06), DEFAULT_RESIDUE]
        _, a, _ = run(write_case("residue_a_slow", residue_moves={"a": slow}))
        _, b, _ = run(write_case("residue_b_slow", residue_moves={"b": slow}))
        base = 0.2 + 0.05 * math.log(0.69 / RESIDUE_BAND)
        self.assertAlmostEqual(a["t_res_s_ns"], 0.5 + 0.06 * math.log(0.87 / RESIDUE_BAND), delta=0.01)
        self.assertAlmostEqual(b["t_res_s_ns"], 0.5 + 0.06 * math.log(0.69 / RESIDUE_BAND), delta=0.01)
        self.assertAlmostEqual(a["t_res_msb_ns"], base, delta=0.01)
        self.assertAlmostEqual(b["t_res_msb_ns"], base, delta=0.01)

    def test_residue_late_bump_counts(self):
        # the residue settles, then leaves its band by 3 mV for 50 ps from 1.0 ns after s3: the
        # figure is the end of the bump, not the first entry
        bump = {"b": (STROBE_NS[0] + S_DELAY_NS + 0.015 + 1.0, 0.05, 3e-3)}
        code, values, _ = run(write_case("residue_bump", bump=bump))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["t_res_msb_ns"], 1.05, delta=0.01)
        _, down, _ = run(write_case("residue_dip", bump={"b": (bump["b"][0], 0.05, -3e-3)}))
        self.assertAlmostEqual(down["t_res_msb_ns"], 1.05, delta=0.01)

    def test_residue_counts_from_the_outcome_line_not_the_strobe(self):
        # decision 3's outcome line follows cmpA 0.1 ns after cmpM: the residue move, timed from
        # s_k, keeps its figure
        slow = [DEFAULT_RESIDUE] * 2 + [(0.5, 0.06), DEFAULT_RESIDUE]
        _, values, _ = run(write_case("residue_partner_late", late={2: ("a", 0.1)}, residue_moves={"b": slow}))
        self.assertAlmostEqual(values["t_res_s_ns"], 0.5 + 0.06 * math.log(0.69 / RESIDUE_BAND), delta=0.01)

    def test_boost_rail_energy_and_power(self):
        # S1 draws 1 mA from vdda and 0.5 mA from the 1.3 V rail over 7.7 ns, S2 nothing from the
        # rail: e_bst_s1 is 0.5 mA x 1.3 V x 7.7 ns / 4 moves, e_move_s1 adds vdda's share
        code, values, _ = run(write_case("boost", boost={1: -0.5e-3}))
        self.assertEqual(code, 0)
        e_vdda = 1.2e-3 * 7.7e-9 / 4 * 1e15
        e_bst = 0.65e-3 * 7.7e-9 / 4 * 1e15
        self.assertAlmostEqual(values["e_bst_s1_fj"], e_bst, delta=10)
        self.assertAlmostEqual(values["e_move_s1_fj"], e_vdda + e_bst, delta=15)
        self.assertAlmostEqual(values["e_bst_s2_fj"], 0, delta=0.01)
        self.assertAlmostEqual(values["e_move_s2_fj"], e_vdda, delta=15)
        power = (9.5 * (e_vdda + e_bst) + 7.625 * e_vdda + 6.5 * e_vdda) * 1e-15 * 80e6 * 1e3
        self.assertAlmostEqual(values["p_move_mw"], power, delta=0.01 * power)

    def test_boost_energy_follows_the_rail_voltage(self):
        # the rail sits at 1.3 V until 6.0 ns and at 1.0 V after it: S1's 0.5 mA from the rail
        # over 2.3-10.0 ns is 0.65 mW for 3.7 ns and 0.5 mW for 4.0 ns, over 4 moves
        code, values, _ = run(write_case("boost_rail", boost={1: -0.5e-3},
                                         rail=lambda t: 1.3 if t < 6.0 else 1.0))
        self.assertEqual(code, 0)
        e_bst = (0.65e-3 * 3.7e-9 + 0.5e-3 * 4.0e-9) / 4 * 1e15
        self.assertAlmostEqual(values["e_bst_s1_fj"], e_bst, delta=5)

    def test_hz_leak_in_both_orders(self):
        # the hz sources deliver 3 uA (p) and -5 uA (n) in the last window, 1 nA elsewhere
        _, a, _ = run(write_case("hz_n", hz={"i(vhzp)": 3e-6, "i(vhzn)": -5e-6}))
        _, b, _ = run(write_case("hz_p", hz={"i(vhzp)": -5e-6, "i(vhzn)": 3e-6}))
        self.assertAlmostEqual(a["hz_leak_ua"], 5, delta=0.05)
        self.assertAlmostEqual(b["hz_leak_ua"], 5, delta=0.05)
        _, quiet, _ = run(write_case("hz_quiet"))
        self.assertAlmostEqual(quiet["hz_leak_ua"], 0.001, delta=0.0005)

    def test_third_comparator_late_does_not_count(self):
        # in decisions 2 to 4 the comparator that does not decide the outcome rises 0.05 ns after
        # cmpM: the settle times and t_dec still count from cmpM
        late = {1: ("a", 0.05), 2: ("b", 0.05), 3: ("a", 0.05)}
        code, values, _ = run(write_case("third_late", late=late))
        self.assertEqual(code, 0)
        base = expected_settle(0.3, 0.05, 0.5, BANDS[1])
        self.assertAlmostEqual(values["t_mid_s1_ns"], base, delta=0.01)
        self.assertAlmostEqual(values["t_dn_s1_ns"], base, delta=0.01)
        self.assertAlmostEqual(values["t_s_ps"], S_DELAY_NS * 1e3, delta=2)
        self.assertAlmostEqual(values["t_dec_ps"], (S_DELAY_NS + DEC_DELAY_NS) * 1e3, delta=2)

    def test_partner_later_than_m_is_the_reference(self):
        # decision 3 (k = 2): cmpA 0.1 ns after cmpM is the decisive strobe, so the same plate move
        # counts 0.1 ns less; decision 4 (k = 1): cmpB 0.1 ns after cmpM, the same
        code, values, _ = run(write_case("partner_late", late={2: ("a", 0.1), 3: ("b", 0.1)}))
        self.assertEqual(code, 0)
        base = expected_settle(0.3, 0.05, 0.5, BANDS[2])
        self.assertAlmostEqual(values["t_dn_s2_ns"], base - 0.1, delta=0.01)
        self.assertAlmostEqual(values["t_dm_s2_ns"], base - 0.1, delta=0.01)
        self.assertAlmostEqual(values["t_mid_s2_ns"], base, delta=0.01)
        self.assertAlmostEqual(values["t_dec_ps"], (S_DELAY_NS + DEC_DELAY_NS) * 1e3, delta=2)

    def test_msb_decision_timed_from_cmpm_alone(self):
        # decision 1 has cmpM's strobe only and msb high: found, and its move counts from cmpM
        code, values, _ = run(write_case("msb_only_m"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["t_up_s2_ns"], expected_settle(0.3, 0.05, 0.5, BANDS[2]), delta=0.01)

    def test_msb_read_in_both_states(self):
        # a cmpA strobe 0.1 ns after cmpM in decision 1: with msb high it does not count; with msb
        # already low decision 1 is no MSB move, so t_res_msb_ns cannot be made and the script fails
        base = expected_settle(0.3, 0.05, 0.5, BANDS[2])
        _, high, _ = run(write_case("msb_high_a_late", late={0: ("a", 0.1)}))
        code, low, _ = run(write_case("msb_low_a_late", late={0: ("a", 0.1)}, msb_fall=2.0))
        self.assertAlmostEqual(high["t_up_s2_ns"], base, delta=0.01)
        self.assertNotEqual(code, 0)
        self.assertEqual(low, {})

    def test_hz_return_in_both_orders(self):
        # from trk's crossing (1.065 ns): the p plate moves 0.35 V and the n plate 0.55 V to vcm
        _, a, _ = run(write_case("hz_p_slow", hz_move={"p": (0.4, 0.05), "n": (0.1, 0.05)}))
        _, b, _ = run(write_case("hz_n_slow", hz_move={"p": (0.1, 0.05), "n": (0.4, 0.08)}))
        self.assertAlmostEqual(a["t_hz_mid_ns"], expected_settle(0.4, 0.05, 0.35, BANDS[2], (0.1, 0.05, 0.55)) + 0.015,
                               delta=0.01)
        self.assertAlmostEqual(b["t_hz_mid_ns"], expected_settle(0.1, 0.05, 0.35, BANDS[2], (0.4, 0.08, 0.55)) + 0.015,
                               delta=0.01)

    def test_hz_stuck_is_a_miss(self):
        # the n plate never leaves the input: the figure is the window up to cmpM's first strobe
        code, values, notes = run(write_case("hz_stuck", hz_move={"n": (0.1, None)}))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["t_hz_mid_ns"], STROBE_NS[0] - TRK_NS, delta=0.01)
        self.assertTrue(any("botn5" in note for note in notes))

    def test_worst_side_in_both_orders(self):
        slow, fast = [0.5] * 4, [0.2] * 4
        tau = [0.05] * 4
        _, first, _ = run(write_case("p_slower", {(2, "p"): slow, (2, "n"): fast}, {(2, "p"): tau, (2, "n"): tau}))
        _, second, _ = run(write_case("n_slower", {(2, "p"): fast, (2, "n"): slow}, {(2, "p"): tau, (2, "n"): tau}))
        want = expected_settle(0.5, 0.05, 0.5, BANDS[2], (0.2, 0.05, 0.5))
        self.assertAlmostEqual(first["t_up_s2_ns"], want, delta=0.01)
        self.assertAlmostEqual(second["t_up_s2_ns"], want, delta=0.01)

    def test_worst_segment_in_both_orders(self):
        tau = [0.05] * 4
        _, a, _ = run(write_case("s1_slower", {(1, "p"): [0.6] * 4}, {(1, "p"): tau}))
        _, b, _ = run(write_case("s3_slower", {(3, "n"): [0.9] * 4}, {(3, "n"): tau}))
        self.assertAlmostEqual(a["t_loop_ns"], expected_settle(0.6, 0.05, 0.5, BANDS[1], DEFAULT_MOVE), delta=0.01)
        self.assertAlmostEqual(b["t_loop_ns"], expected_settle(0.9, 0.05, 0.5, BANDS[3], DEFAULT_MOVE), delta=0.01)

    def test_common_mode_is_not_counted_a_difference_is(self):
        # a MID element's plates sit 50 mV above vcm together: no miss
        code, values, notes = run(write_case("common", offset={(1, "p"): 0.05, (1, "n"): 0.05}))
        self.assertEqual(code, 0)
        self.assertEqual(notes, [])
        self.assertAlmostEqual(values["t_mid_s1_ns"], expected_settle(0.35 - 0.05, 0.05, 0.5, BANDS[1]), delta=0.05)
        # 10 mV between them, over the 7.8 mV band: decision 2 is a miss, whichever plate is off
        for side in "pn":
            code, values, notes = run(write_case("apart_" + side, offset={(1, side): 0.01}))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(values["t_mid_s1_ns"], STROBE_NS[2] - STROBE_NS[1], delta=0.01)
            self.assertTrue(any("botp1 - botn1" in note for note in notes))

    def test_shoot_through_peak_in_both_orders(self):
        _, a, _ = run(write_case("shoot_a", shoot={"sh1p": 5e-6, "sh3n": 2e-6, "shr2p": 0.3e-6, "shr1n": 0.7e-6}))
        _, b, _ = run(write_case("shoot_b", shoot={"sh1p": 2e-6, "sh3n": 5e-6, "shr2p": 0.7e-6, "shr1n": 0.3e-6}))
        self.assertAlmostEqual(a["shoot_ua"], 5, delta=0.01)
        self.assertAlmostEqual(b["shoot_ua"], 5, delta=0.01)
        self.assertAlmostEqual(a["shoot_ref_ua"], 0.7, delta=0.01)
        self.assertAlmostEqual(b["shoot_ref_ua"], 0.7, delta=0.01)

    def test_missing_vref_overlap(self):
        code, values, _ = run(write_case("no_shr3p", drop="shr3p"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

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

    def test_missing_boost_current(self):
        code, values, _ = run(write_case("no_ib2", drop="ib2"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_hz_current(self):
        code, values, _ = run(write_case("no_vhzn", drop="i(vhzn)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_phase_gen_current(self):
        code, values, _ = run(write_case("no_vpg", drop="i(vpg)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_no_dec_edge(self):
        code, values, _ = run(write_case("no_dec", dec=False))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_msb(self):
        code, values, _ = run(write_case("no_msb", drop="v(msb)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_residue(self):
        code, values, _ = run(write_case("no_tbn", drop="v(tbn)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_hz_plate(self):
        code, values, _ = run(write_case("no_botp5", drop="v(botp5)"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_m_alone_with_msb_low(self):
        # msb fell before decision 1, which still has only cmpM's strobe: s3 has no partner
        code, values, _ = run(write_case("m_alone_msb_low", msb_fall=2.0))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_middle_outcome_with_msb_high(self):
        # s2 rising in the MSB cycle cannot come from cmpM alone
        code, values, _ = run(write_case("s2_msb", outcome=[2, 0, 2, 1]))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_truncated_file(self):
        os.makedirs(CASES, exist_ok=True)
        path = os.path.join(CASES, "truncated.dat")
        with open(path, "w") as handle:
            handle.write("time v(dec)\n")
        code, values, _ = run(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
