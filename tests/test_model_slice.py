"""Tests of the slice model (model/sar_model.sv) through tests/logic/tb_model_check.sv in Icarus.

Expected codes come from the input level and the thresholds of the two-bit search, never from the
element table, and expected charges from element states written out by hand.
"""
import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
SOURCES = ["rtl/sar_table.sv", "model/sar_model.sv", "tests/logic/tb_model_check.sv"]
UNIT = 40e-15              # the ideal file's unit capacitor (F)
TOTAL_UNITS = 71           # on a top plate: 63 in elements, 8 in termination and parasitic
GATE_LSB = 1.0 / 71        # one unit's differential step at the gates (V), vref 1 V
WEIGHTS = (16, 16, 16, 4, 4, 4, 1, 1, 1)   # elements 10 11 12 20 21 22 30 31 32


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH")
    binary = tmp_path_factory.mktemp("model") / "tb_model_check"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model_check", "-o", str(binary)] + SOURCES,
                   cwd=ROOT, check=True, capture_output=True)
    return binary


def run(bench, params, folder):
    out = folder / "records.txt"
    result = subprocess.run(["vvp", "-n", str(bench), f"+params={params}", f"+out={out}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    records = []
    if result.returncode == 0:
        for line in out.read_text().splitlines():
            x, code, conv_code, q_pcf, q_conv = line.split()
            records.append((float(x), int(code), int(conv_code), float(q_pcf), float(q_conv)))
    return result, records


def variant(folder, name, replace=None, drop=None, add=None):
    """The ideal parameter file with one line replaced, dropped or added."""
    lines = IDEAL.read_text().splitlines()
    if replace:
        key = replace.split()[0]
        lines = [replace if line.split()[:1] == [key] else line for line in lines]
    if drop:
        lines = [line for line in lines if line.split()[:1] != [drop]]
    if add:
        lines.append(add)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_code(x):
    """Offset-binary code of an input of x LSB on 2 Vppd."""
    return min(127, max(0, math.floor(x) + 64))


def searched_code(x, shift_a=0.0):
    """The two-bit search by arithmetic, cmpA's trip point moved by shift_a LSB.

    cmpM alone gives the sign at zero; then each cycle compares the input with the quarter
    points of its range, cmpA taking the highest one in signed terms.
    """
    positive = x > 0
    low, span = 0, 64
    for _ in range(3):
        upper, middle, lower = low + 3 * span // 4, low + span // 2, low + span // 4
        if positive:
            a_level, m_level, b_level = upper, middle, lower
        else:
            a_level, m_level, b_level = -lower, -middle, -upper
        a = x > a_level + shift_a
        m = x > m_level
        b = x > b_level
        k = (3 if a else 2) if m else (1 if b else 0)
        quarter = k if positive else 3 - k
        low += quarter * span // 4
        span //= 4
    return 64 + low if positive else 63 - low


def hand_charge(upper, lower):
    """vref charge (units x V) of a positive input's conversion, from each DAC's magnitudes.

    A magnitude of +1 puts an element against the sign (p bottom at ground, n bottom at vref),
    -1 with it, 0 at vcm. Each step draws, through every plate that ends at vref, the plate's
    own move plus the top plate's opposite motion.
    """
    total = 0.0
    for steps in (upper, lower):
        previous = (0,) * 9
        for state in steps:
            for side in (0, 1):
                def bottom(t):
                    if t == 0:
                        return 0.5
                    return (0.0 if t > 0 else 1.0) if side == 0 else (1.0 if t > 0 else 0.0)
                top_move = sum(w * (bottom(b) - bottom(a))
                               for w, a, b in zip(WEIGHTS, previous, state)) / TOTAL_UNITS
                total += sum(w * ((1.0 - bottom(a)) - top_move)
                             for w, a, b in zip(WEIGHTS, previous, state) if bottom(b) == 1.0)
            previous = state
    return total


def groups(*values):
    """Conventional binary groups 32 (10, 11), 16 (12), 8 (20, 21), 4 (22), 2 (30, 31), 1 (32)."""
    v = list(values) + [0] * (6 - len(values))
    return (v[0], v[0], v[1], v[2], v[2], v[3], v[4], v[4], v[5])


# element magnitudes after each step, upper DAC then lower DAC, written out from the
# architecture's rules for three codes
PRE_CHARGE_FREE = {
    127: ([(1, 1, 1, 0, 0, 0, 0, 0, 0), (1, 1, 1, 1, 1, 1, 0, 0, 0), (1,) * 9, (0,) * 9],
          [(1, 0, 0, 0, 0, 0, 0, 0, 0), (1, 1, 1, 1, 0, 0, 0, 0, 0), (1, 1, 1, 1, 1, 1, 1, 0, 0),
           (0,) * 9]),
    100: ([(1, 1, 1, 0, 0, 0, 0, 0, 0), (1, 1, 1, 0, 0, -1, 0, 0, 0), (1, 1, 0, 1, 0, 0, 1, 1, 1),
           (0,) * 9],
          [(1, 0, 0, 0, 0, 0, 0, 0, 0), (1, 1, 0, 1, 0, 0, 0, 0, 0), (1, 1, 0, 1, 0, 0, 1, 0, 0),
           (0,) * 9]),
    64: ([(1, 1, 1, 0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, -1, 0, 0, 0), (0, 0, 0, 0, 0, 0, 1, 1, 1),
          (0,) * 9],
         [(1, 0, 0, 0, 0, 0, 0, 0, 0), (0, 0, 0, 1, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0, 1, 0, 0),
          (0,) * 9]),
}
CONVENTIONAL = {
    127: ([groups(1), groups(1, 1), groups(1, 1, 1), groups(1, 1, 1, 1), groups(1, 1, 1, 1, 1),
           groups(1, 1, 1, 1, 1, 1)],
          [groups(1), groups(1, -1), groups(1, 1, 1), groups(1, 1, 1, -1), groups(1, 1, 1, 1, 1),
           groups(1, 1, 1, 1, 1, -1)]),
    100: ([groups(1), groups(1, 1), groups(1, 1, -1), groups(1, 1, -1, 1), groups(1, 1, -1, -1, 1),
           groups(1, 1, -1, -1, 1, 1)],
          [groups(1), groups(1, -1), groups(1, 1, -1), groups(1, 1, -1, -1), groups(1, 1, -1, -1, 1),
           groups(1, 1, -1, -1, 1, -1)]),
    64: ([groups(1), groups(1, 1), groups(1, -1, -1), groups(1, -1, -1, 1), groups(1, -1, -1, -1, -1),
          groups(1, -1, -1, -1, -1, 1)],
         [groups(1), groups(1, -1), groups(1, -1, -1), groups(1, -1, -1, -1), groups(1, -1, -1, -1, -1),
          groups(1, -1, -1, -1, -1, -1)]),
}


def test_search_arithmetic():
    # the reference itself: ideal thresholds give the ideal codes, and a 1 LSB shift of cmpA
    # moves the input just past one of its thresholds to the code on cmpA's other side
    for c in range(128):
        for x in (c - 64 + 0.5, c - 64 + 0.02, c - 64 + 0.98):
            assert searched_code(x) == ideal_code(x)
    assert searched_code(48.5, shift_a=1.0) == 64 + 47
    assert searched_code(49.5, shift_a=1.0) == 64 + 49
    assert searched_code(-16.5, shift_a=-1.0) == 63 - 15


def test_hand_counts_against_values():
    # the written-out states hold the thresholds of the element table and of the conventional
    # sequence
    def value(state):
        return sum(w * t for w, t in zip(WEIGHTS, state))
    assert [value(s) for s in PRE_CHARGE_FREE[100][0]] == [48, 44, 39, 0]
    assert [value(s) for s in PRE_CHARGE_FREE[100][1]] == [16, 36, 37, 0]
    assert [value(s) for s in CONVENTIONAL[100][0]] == [32, 48, 40, 44, 38, 39]
    assert [value(s) for s in CONVENTIONAL[100][1]] == [32, 16, 40, 36, 38, 37]
    assert [value(s) for s in CONVENTIONAL[64][0]] == [32, 48, 8, 12, 2, 3]
    # one unit moved up with the top plate floating draws half a unit of charge, less the top's rise
    assert hand_charge([(0, 0, 0, 0, 0, 0, -1, 0, 0)], [(0,) * 9]) == pytest.approx(0.5 - 0.5 / 71)


@pytest.fixture(scope="module")
def ideal(bench, tmp_path_factory):
    result, records = run(bench, IDEAL, tmp_path_factory.mktemp("ideal"))
    assert result.returncode == 0, result.stdout + result.stderr
    return records


def test_ideal_codes(ideal):
    assert len(ideal) == 128 * 3 + 2
    wrong = [(x, c, v) for x, c, v, _, _ in ideal if c != ideal_code(x) or v != ideal_code(x)]
    assert wrong == []


@pytest.mark.parametrize("code", sorted(PRE_CHARGE_FREE))
def test_ideal_charge_by_hand(ideal, code):
    x = code - 64 + 0.5
    record = next(r for r in ideal if r[0] == pytest.approx(x))
    assert record[3] / UNIT == pytest.approx(hand_charge(*PRE_CHARGE_FREE[code]), rel=1e-6)
    assert record[4] / UNIT == pytest.approx(hand_charge(*CONVENTIONAL[code]), rel=1e-6)


def test_ideal_charge_ratio(ideal):
    # every code centre of the conventional sequence by the same hand rules, and the mirror
    # symmetry of the two signs
    def conventional(code):
        m = code - 64 if code >= 64 else 63 - code
        q1, q2 = m >> 4, (m >> 2) & 3
        b = [q1 >> 1, q1 & 1, q2 >> 1, q2 & 1]
        s = [2 * v - 1 for v in b]
        upper = [groups(1), groups(1, 1), groups(1, s[0], s[1]), groups(1, s[0], s[1], 1),
                 groups(1, s[0], s[1], s[2], s[3]), groups(1, s[0], s[1], s[2], s[3], 1)]
        lower = [groups(1), groups(1, -1), groups(1, s[0], s[1]), groups(1, s[0], s[1], -1),
                 groups(1, s[0], s[1], s[2], s[3]), groups(1, s[0], s[1], s[2], s[3], -1)]
        return hand_charge(upper, lower)
    centres = [r for r in ideal if abs(r[0] - math.floor(r[0]) - 0.5) < 1e-9]
    assert len(centres) == 128
    for x, code, _, q_pcf, q_conv in centres:
        assert q_conv / UNIT == pytest.approx(conventional(code), rel=1e-6)
        mirror = next(r for r in centres if r[0] == pytest.approx(-x))
        assert q_pcf == pytest.approx(mirror[3], rel=1e-9)
    ratio = sum(r[3] for r in centres) / sum(r[4] for r in centres)
    assert ratio == pytest.approx(0.41958, abs=1e-4)


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_offset_on_cmpa_moves_its_transitions(bench, tmp_path, shift):
    params = variant(tmp_path, "offset.txt", replace=f"vos_a {shift * GATE_LSB:.12g}")
    result, records = run(bench, params, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    moved = 0
    for x, code, conv_code, _, _ in records:
        assert code == searched_code(x, shift_a=shift), x
        assert conv_code == searched_code(x, shift_a=shift), x
        moved += code != ideal_code(x)
    # cmpA decides 42 thresholds, and a whole code moves at each: its centre and both edges
    assert moved == 3 * 42


@pytest.mark.parametrize("name, change, message", [
    ("missing", {"drop": "tau_s2"}, "lacks parameter tau_s2"),
    ("unknown", {"add": "tau_s4 1e-12"}, "unknown parameter tau_s4"),
    ("garbled", {"replace": "tau_s2 1e-12x"}, "is not `name value`"),
    ("extra", {"replace": "tau_s2 1e-12 3"}, "is not `name value`"),
    ("twice", {"add": "vref 1.0"}, "vref given twice"),
    ("range", {"replace": "cmp_tau -1e-12"}, "cmp_tau"),
])
def test_parameter_file_faults(bench, tmp_path, name, change, message):
    params = variant(tmp_path, f"{name}.txt", **change)
    result, _ = run(bench, params, tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file(bench, tmp_path):
    result, _ = run(bench, tmp_path / "absent.txt", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stdout + result.stderr
