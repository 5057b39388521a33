#!/usr/bin/env python3
"""Charge drawn from vref per conversion by each table of rtl/sar_table.sv, on ideal capacitors.

It reads the table dump that tests/rtl/tb_table.sv writes from the package itself, follows each of
the 128 codes through its four transitions, and averages the charge that flows out of vref. It
also finds the least average that any causal table can reach, and fails unless TABLE_LEAST is the
least of the three tables and reaches that optimum. A code's charge does not depend on where the
input lies inside the code, because the top plate moves by the same step for every input.
"""
import functools
import itertools
import sys

VREF = 1.0
VCM = 0.5
W = (16, 16, 16, 4, 4, 4, 1, 1, 1)   # one DAC: 10 11 12 20 21 22 30 31 32
MODES = {0: "least", 1: "plain", 2: "split"}
UP, DOWN, MID = 1, -1, 0


class DumpError(Exception):
    pass


def bottoms(state):
    """p and n bottom-plate voltage of an element state (+1 UP, -1 DOWN, 0 MID)."""
    if state == UP:
        return VREF, 0.0
    if state == DOWN:
        return 0.0, VREF
    return VCM, VCM


def charge(before, after, weights=W):
    """Charge from vref (Cu*V) when one DAC's elements go from `before` to `after`."""
    total = 0.0
    for side in (0, 1):
        dvt = sum(w * (bottoms(b)[side] - bottoms(a)[side])
                  for w, a, b in zip(weights, before, after)) / float(sum(weights) + 1)
        for w, a, b in zip(weights, before, after):
            if bottoms(b)[side] == VREF:
                total += w * ((VREF - bottoms(a)[side]) - dvt)
    return total


def decode_state(bits):
    """(A states, B states) from the 36-character {d, u} string, element 0 rightmost."""
    if len(bits) != 36 or set(bits) - {"0", "1"}:
        raise DumpError("state field is not 36 binary digits: %r" % bits)
    out = []
    for e in range(18):
        lo = 35 - 2 * e
        u = bits[lo] == "1"
        d = bits[lo - 1] == "1"
        if u and d:
            raise DumpError("element %d has u = d = 1" % e)
        out.append(UP if u else DOWN if d else MID)
    return tuple(out[:9]), tuple(out[9:])


def read_dump(path):
    """{(mode, n, sign, q1, k): (A, B)} from the dump; raises DumpError."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise DumpError("cannot read %s: %s" % (path, err))
    table = {}
    for ln in lines:
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split()
        if len(f) != 6:
            raise DumpError("garbled line: %r" % ln)
        try:
            key = tuple(int(x) for x in f[:5])
        except ValueError:
            raise DumpError("garbled line: %r" % ln)
        mode, n, sgn, q1, k = key
        if mode not in MODES or not 1 <= n <= 4 or sgn not in (0, 1) or not 0 <= q1 <= 3 \
                or not 0 <= k <= 3:
            raise DumpError("field out of range: %r" % ln)
        table[key] = decode_state(f[5])
    need = {(m, n, s, q, k) for m in MODES for n in range(1, 5) for s in (0, 1)
            for q in range(4) for k in range(4)}
    missing = need - set(table)
    if missing:
        raise DumpError("dump lacks %d entries, e.g. %r" % (len(missing), sorted(missing)[0]))
    return table


def quarter(sgn, k):
    return k if sgn else 3 - k


def code_path(code):
    """(sign, k1, k2, k3) of a code: code = {sign, k1, k2, k3}."""
    return code >> 6 & 1, code >> 4 & 3, code >> 2 & 3, code & 3


def conversion_charge(table, mode, code):
    """vref charge of one conversion (both DACs, both sides, all four transitions)."""
    sgn, k1, k2, k3 = code_path(code)
    q1 = quarter(sgn, k1)
    steps = [table[(mode, 1, 0, 0, 2 * sgn + 1)],     # decision 1: k >= 2 is the sign
             table[(mode, 2, sgn, 0, k1)],
             table[(mode, 3, sgn, q1, k2)],
             table[(mode, 4, sgn, q1, k3)]]
    # decision 1's state may depend on the sign only
    if table[(mode, 1, 0, 0, 2 * sgn)] != steps[0]:
        raise DumpError("mode %d: decision 1 states differ within one sign" % mode)
    mid = ((MID,) * 9, (MID,) * 9)
    total, prev = 0.0, mid
    for st in steps:
        total += charge(prev[0], st[0]) + charge(prev[1], st[1])
        prev = st
    if prev != mid:
        raise DumpError("mode %d code %d: elements not all MID after decision 4" % (mode, code))
    return total


def threshold(stage, upper, q1=0, q2=0):
    if stage == 1:
        return 48 if upper else 16
    if stage == 2:
        return 16 * q1 + (12 if upper else 4)
    return 16 * q1 + 4 * q2 + (3 if upper else 1)


@functools.lru_cache(maxsize=None)
def realisations(value, with_allowed):
    """Every magnitude realisation of `value` (t_e in -1, 0, +1; +1 = against the sign)."""
    out = []
    for t in itertools.product((-1, 0, 1), repeat=9):
        if sum(w * x for w, x in zip(W, t)) == value and sum(x < 0 for x in t) <= with_allowed:
            out.append(t)
    return out


def optimum():
    """Least average vref charge of any causal table (per DAC: upper and lower roles)."""
    # against the sign is DOWN for a positive input
    def st(t):
        return tuple(-x for x in t)
    mid = (0,) * 9
    total = 0.0
    for upper in (True, False):
        allow = 1 if upper else 0

        @functools.lru_cache(maxsize=None)
        def after3(t):
            return charge(st(t), mid)

        @functools.lru_cache(maxsize=None)
        def after2(t, q1):
            acc = 0.0
            for q2 in range(4):
                acc += min(charge(st(t), st(r)) + after3(r)
                           for r in realisations(threshold(3, upper, q1, q2), allow))
            return acc / 4

        def after1(t):
            acc = 0.0
            for q1 in range(4):
                acc += min(charge(st(t), st(r)) + after2(r, q1)
                           for r in realisations(threshold(2, upper, q1), allow))
            return acc / 4

        total += min(charge(mid, st(t)) + after1(t)
                     for t in realisations(threshold(1, upper), allow))
    return total


def pick_least(averages):
    """Name of the table with the least average charge (ties: the first in MODES order)."""
    if not averages:
        raise DumpError("no table to pick from")
    return min(averages, key=lambda name: (averages[name], list(MODES.values()).index(name)))


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    if len(args) != 1:
        print("usage: charge_count.py DUMP [--per-code]", file=sys.stderr)
        return 2
    try:
        table = read_dump(args[0])
        per_code = {name: [conversion_charge(table, m, c) for c in range(128)]
                    for m, name in MODES.items()}
    except DumpError as err:
        print("charge_count: %s" % err, file=sys.stderr)
        return 1
    averages = {name: sum(v) / 128.0 for name, v in per_code.items()}
    best = optimum()
    if "--per-code" in argv:
        print("# code " + " ".join(MODES.values()))
        for c in range(128):
            print("%3d " % c + " ".join("%8.4f" % per_code[n][c] for n in MODES.values()))
    for name in MODES.values():
        print("charge_%s_cuv = %.4f" % (name, averages[name]))
    print("charge_optimum_cuv = %.4f" % best)
    print("charge_least_max_code_cuv = %.4f" % max(per_code["least"]))
    chosen = pick_least(averages)
    if chosen != "least":
        print("charge_count: table %s draws less than TABLE_LEAST" % chosen, file=sys.stderr)
        return 1
    if averages["least"] > best + 1e-9:
        print("charge_count: TABLE_LEAST misses the optimum by %.4f Cu*V"
              % (averages["least"] - best), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
