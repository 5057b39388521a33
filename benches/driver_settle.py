#!/usr/bin/env python3
"""Figures of the driver bench (benches/driver.sp) from the table it writes (driver.dat).

Reads $SIGNOFF_DIR/driver.dat (or the file named as the first argument): ngspice wrdata with one
time column and a header of vector names. Prints `name = number` lines:

  t_up_sN_ns, t_mid_sN_ns, t_dn_sN_ns, t_dm_sN_ns  (N = 1, 2, 3; MID->UP, UP->MID, MID->DOWN,
      DOWN->MID): from the decisive strobe of that decision crossing vdda/2 (rising) to the later
      of botp and botn entering, for good, its band around the reference it must reach (3.9 /
      15.6 / 62 mV: 1/8 LSB at the top plate for S1 / S2 / S3). The decisive strobe is the later
      of the two that make the outcome line s_k that rose (cmpM with cmpA for k = 3, 2; cmpM with
      cmpB for k = 1, 0): the third comparator may still be deciding.
  t_s_ps         worst delay from the decisive strobe to s_k crossing vdda/2 (phase_gen's decode).
  t_sel_ps       worst delay from the last of all the strobes to sel crossing vdda/2.
  t_loop_ns      worst of all the settle times above (decisive strobe to settled).
  t_loop_s_ns    the same worst counted from s_k (the driver alone).
  shoot_ua       peak overlap current of any side (min of two switches' currents) in the run.
  t_trk_ps       clk_s rising through vdda/2 to trk falling through vdda/2 (the sampling edge).
  e_move_sN_fj   energy drawn from each driver's vdda per move (four moves in the run).
  e_dec_pg_fj    energy drawn from phase_gen's vdda per decision (decode, sel, clocks).

An element that is not inside its band at the end of a window prints the window's length for
that time (a miss, not a pass) and a `note:` line. A missing or unreadable table, a missing
column, or a decision that cannot be found (no sel edge, no or two s_k lines rising) exits 1
and prints no figure.
"""
import math
import os
import sys

BANDS = {1: 3.9e-3, 2: 15.6e-3, 3: 62e-3}  # V: 1/8 LSB at the top plate, per segment
# The bench's sequence of states after decisions 1..4 and the figure each move gives.
SEQUENCE = [("UP", "t_up"), ("MID", "t_mid"), ("DOWN", "t_dn"), ("MID", "t_dm")]
STROBES = ["v(dpa)", "v(dna)", "v(dpm)", "v(dnm)", "v(dpb)", "v(dnb)"]
# the two strobes that make each outcome line (doc/design.md "Outcome decode")
PAIRS = {0: ("v(dnm)", "v(dnb)"), 1: ("v(dnm)", "v(dpb)"), 2: ("v(dpm)", "v(dna)"), 3: ("v(dpm)", "v(dpa)")}
OUTCOMES = [f"v(s{k})" for k in range(4)]
NEEDED = ["time", "v(vdda_pg)", "v(vref_src)", "v(vcm_src)", "v(sel)", "v(clk_s)", "v(trk)"] + STROBES + OUTCOMES \
    + [f"v(bot{s}{n})" for n in (1, 2, 3) for s in "pn"] + [f"i(vs{n})" for n in (1, 2, 3)] + ["i(vpg)"] \
    + [f"sh{n}{s}" for n in (1, 2, 3) for s in "pn"]
WINDOW_NS = 2.08333  # one bit cycle: the last decision's window


class BenchError(Exception):
    pass


class NoMove(Exception):
    """The plate already sat in the band of its new target when the decision came: the move
    before it did not happen, so this one cannot be timed."""


def read_table(path):
    """Columns by name from an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    missing = [name for name in NEEDED if name not in columns]
    if missing:
        raise BenchError(f"{path}: missing columns {', '.join(missing)}")
    time = columns["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    """Times where values cross level in the given direction (linear interpolation)."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def settle_time(time, values, target, band, start, stop):
    """Last time in [start, stop] at which |value - target| leaves band, going in for good.

    Returns (time, settled): settled is False when the value is outside the band at stop
    (then time is stop). Raises NoMove when the value is inside the band at start."""
    inside = None
    last_out = start
    first = True
    for i in range(len(time)):
        t = time[i]
        if t < start:
            continue
        if t > stop:
            break
        error = abs(values[i] - target) - band
        if first:
            first = False
            if error <= 0:
                raise NoMove()
        if error > 0:
            last_out = t
            inside = False
        else:
            if inside is False and i > 0:
                previous = abs(values[i - 1] - target) - band
                # interpolate the entry into the band
                last_out = time[i - 1] + (t - time[i - 1]) * previous / (previous - error)
            inside = True
    if inside is None:
        raise BenchError(f"no samples between {start:.4g} and {stop:.4g} s")
    return (stop, False) if not inside else (last_out, True)


def decisions(columns):
    """For each sel rising edge: (decisive strobe time, s_k rising time, last strobe time, sel time).

    The outcome line s_k that rose between the decision's first strobe and its sel edge names the
    pair of strobes that decide it; the later of those two is the decisive strobe."""
    time = columns["time"]
    half = columns["v(vdda_pg)"][0] / 2
    sels = crossings(time, columns["v(sel)"], half, True)
    edges = {name: crossings(time, columns[name], half, True) for name in STROBES}
    rises = {k: crossings(time, columns[OUTCOMES[k]], half, True) for k in range(4)}
    found = []
    for t_sel in sels:
        before = sorted(t for name in STROBES for t in edges[name] if t_sel - 1e-9 < t <= t_sel)
        if not before:
            raise BenchError(f"sel rose at {t_sel * 1e9:.3f} ns with no strobe before it")
        lines = [(t, k) for k in range(4) for t in rises[k] if before[0] <= t <= t_sel + 0.5e-9]
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} outcome lines rose around sel at {t_sel * 1e9:.3f} ns, one expected")
        t_s, k = lines[0]
        pair = [max((t for t in edges[name] if before[0] <= t <= t_s), default=None) for name in PAIRS[k]]
        if None in pair:
            raise BenchError(f"s{k} rose at {t_s * 1e9:.3f} ns before both of its strobes")
        found.append((max(pair), t_s, before[-1], t_sel))
    return found


def targets(state, vref, vcm):
    """(botp, botn) each state must reach."""
    return {"UP": (vref, 0.0), "DOWN": (0.0, vref), "MID": (vcm, vcm)}[state]


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply whose source current is current (ngspice sign: negative out)."""
    total = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b > a:
            total += -0.5 * (current[i - 1] + current[i]) * vdd * (b - a)
    return total


def figures(columns):
    time = columns["time"]
    vdd = columns["v(vdda_pg)"][0]
    vref = columns["v(vref_src)"][0]
    vcm = columns["v(vcm_src)"][0]
    found = decisions(columns)
    if len(found) != len(SEQUENCE):
        raise BenchError(f"{len(found)} decisions (sel rising edges) found, the bench makes {len(SEQUENCE)}")
    out, notes = [], []
    worst, worst_s, s_delay, sel_delay = 0.0, 0.0, 0.0, 0.0
    for n, (t_ref, t_s, t_last, t_sel) in enumerate(found):
        stop = found[n + 1][0] if n + 1 < len(found) else min(t_ref + WINDOW_NS * 1e-9, time[-1])
        state, name = SEQUENCE[n]
        s_delay = max(s_delay, t_s - t_ref)
        sel_delay = max(sel_delay, t_sel - t_last)
        for seg in (1, 2, 3):
            times = []
            for side, target in zip("pn", targets(state, vref, vcm)):
                try:
                    t, settled = settle_time(time, columns[f"v(bot{side}{seg})"], target, BANDS[seg], t_ref, stop)
                except NoMove:
                    notes.append(f"bot{side}{seg} already sat within {BANDS[seg] * 1e3:g} mV of {target:g} V "
                                 f"when decision {n + 1} came: the move before it failed")
                    t, settled = stop, False
                    times.append(t - t_ref)
                    continue
                if not settled:
                    notes.append(f"bot{side}{seg} is not within {BANDS[seg] * 1e3:g} mV of {target:g} V "
                                 f"by the end of decision {n + 1}'s window")
                times.append(t - t_ref)
            value = max(times)
            worst = max(worst, value)
            worst_s = max(worst_s, value - (t_s - t_ref))
            out.append((f"{name}_s{seg}_ns", value * 1e9))
    out.append(("t_s_ps", s_delay * 1e12))
    out.append(("t_sel_ps", sel_delay * 1e12))
    out.append(("t_loop_ns", worst * 1e9))
    out.append(("t_loop_s_ns", worst_s * 1e9))
    start = found[0][0] - 0.2e-9
    shoot = max(max(columns[f"sh{n}{s}"][i] for i in range(len(time)) if time[i] >= start)
                for n in (1, 2, 3) for s in "pn")
    out.append(("shoot_ua", shoot * 1e6))
    half = vdd / 2
    clk = crossings(time, columns["v(clk_s)"], half, True)
    if not clk:
        raise BenchError("clk_s never rises through vdda/2")
    trk = [t for t in crossings(time, columns["v(trk)"], half, False) if t >= clk[0]]
    if not trk:
        raise BenchError("trk never falls through vdda/2 after clk_s rises")
    out.append(("t_trk_ps", (trk[0] - clk[0]) * 1e12))
    end = min(found[-1][0] + WINDOW_NS * 1e-9, time[-1])
    for seg in (1, 2, 3):
        e = energy(time, columns[f"i(vs{seg})"], vdd, found[0][0] - 0.2e-9, end)
        out.append((f"e_move_s{seg}_fj", e / len(SEQUENCE) * 1e15))
    e = energy(time, columns["i(vpg)"], vdd, found[0][0] - 0.2e-9, end)
    out.append(("e_dec_pg_fj", e / len(SEQUENCE) * 1e15))
    return out, notes


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "driver.dat")
    try:
        out, notes = figures(read_table(path))
    except BenchError as error:
        print(f"driver_settle: error: {error}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
