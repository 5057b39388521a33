#!/usr/bin/env python3
"""Figures of the driver bench (benches/driver.sp) from the table it writes (driver.dat).

Reads $SIGNOFF_DIR/driver.dat (or the file named as the first argument): ngspice wrdata with one
time column and a header of vector names. Prints `name = number` lines:

  t_up_sN_ns, t_mid_sN_ns, t_dn_sN_ns, t_dm_sN_ns  (N = 1, 2, 3; MID->UP, UP->MID, MID->DOWN,
      DOWN->MID): from the decisive strobe of that decision crossing vdda/2 (rising) to the plates'
      difference botp - botn entering, for good, its band around the difference it must reach
      (vref, -vref or 0; 7.8 / 31.2 / 125 mV: 1/8 LSB at the comparators for S1 / S2 / S3). The
      comparators see only the difference: a MID element's two plates follow the vcm node
      together, and its bounce through rcm is common mode. The decisive strobe is the later
      of the two that make the outcome line s_k that rose (cmpM with cmpA for k = 3, 2; cmpM with
      cmpB for k = 1, 0): the third comparator may still be deciding. In a decision with msb high
      (the MSB cycle) cmpM fires alone, s3 or s0 rises, and cmpM's strobe is the decisive one.
  t_s_ps         worst delay from the decisive strobe to s_k crossing vdda/2 (phase_gen's decode).
  t_dec_ps       worst delay from the decisive strobe to dec crossing vdda/2.
  t_loop_ns      worst of all the settle times above (decisive strobe to settled).
  t_loop_s_ns    the same worst counted from s_k (the driver alone).
  t_res_msb_ns   from s_k of the MSB decision (decision 1) to DAC B's residue tbp - tbn entering,
                 for good, 1.8 mV (1/8 LSB at the comparators) around its final value, the value
                 when the next decision's decisive strobe rises. DAC B moves its three S1
                 elements (48 units) and nothing else, which is the MSB move of the slice.
  t_res_s_ns     the same over every decision and both DACs (tap - tan, tbp - tbn), the worst.
  shoot_ua       peak overlap current of any side (min of two switches' currents) in the run.
  shoot_ref_ua   the same over the pairs that hold the vref switch (vref-vss, vref-vcm) only.
  t_trk_ps       clk_s rising through vdda/2 to trk falling through vdda/2 (the sampling edge).
  t_hz_mid_ns    from that trk edge to botp5 - botn5 (an S2 element that held the input while
                 tracking) entering, for good, the S2 band around 0, within the window up to the
                 first decision's decisive strobe.
  e_move_sN_fj   energy per move drawn by each measured driver from vdda and the boost rail
                 together (four moves in the run); e_bst_sN_fj the boost rail's part of it, its
                 current times the rail's own voltage v(vbst) at each point (the rail is the
                 boost cell's output, not a fixed source).
  p_move_mw      the drivers' power at 80 MS/s with the element table's average number of moves
                 per conversion of each class (MOVES) at these energies.
  e_dec_pg_fj    energy drawn from phase_gen's vdda per decision (decode, dec, clocks).
  hz_leak_ua     largest current that the sources forcing the hz element's plates deliver at
                 the end of a step (HZ_WINDOWS).

An element that is not inside its band at the end of a window prints the window's length for
that time (a miss, not a pass) and a `note:` line. A missing or unreadable table, a missing
column, or a decision that cannot be found (no dec edge, no or two s_k lines rising, s1 or s2
rising with msb high) exits 1 and prints no figure.
"""
import math
import os
import sys

BANDS = {1: 7.8e-3, 2: 31.2e-3, 3: 125e-3}  # V, botp - botn: 1/8 LSB at the comparators
RESIDUE_BAND = 1.8e-3  # V, 1/8 LSB on the top plates
RESIDUES = {"a": ("v(tap)", "v(tan)"), "b": ("v(tbp)", "v(tbn)")}
# The bench's sequence of states after decisions 1..4 and the figure each move gives.
SEQUENCE = [("UP", "t_up"), ("MID", "t_mid"), ("DOWN", "t_dn"), ("MID", "t_dm")]
STROBES = ["v(dpa)", "v(dna)", "v(dpm)", "v(dnm)", "v(dpb)", "v(dnb)"]
# the two strobes that make each outcome line (doc/design.md "Outcome decode")
PAIRS = {0: ("v(dnm)", "v(dnb)"), 1: ("v(dnm)", "v(dpb)"), 2: ("v(dpm)", "v(dna)"), 3: ("v(dpm)", "v(dpa)")}
# in the MSB cycle msb stands in for cmpA's dp and cmpB's dn
MSB_PAIRS = {0: ("v(dnm)",), 3: ("v(dpm)",)}
OUTCOMES = [f"v(s{k})" for k in range(4)]
NEEDED = ["time", "v(vdda_pg)", "v(vref_src)", "v(vcm_src)", "v(vbst)", "v(dec)", "v(msb)", "v(clk_s)", "v(trk)"] \
    + STROBES + OUTCOMES + [f"v(bot{s}{n})" for n in (1, 2, 3) for s in "pn"] + [f"i(vs{n})" for n in (1, 2, 3)] \
    + [f"ib{n}" for n in (1, 2, 3)] + ["i(vpg)", "i(vhzp)", "i(vhzn)"] + [f"sh{n}{s}" for n in (1, 2, 3) for s in "pn"] \
    + [f"shr{n}{s}" for n in (1, 2, 3) for s in "pn"] + ["v(botp5)", "v(botn5)"] \
    + [name for pair in RESIDUES.values() for name in pair]
WINDOW_NS = 2.08333  # one bit cycle: the last decision's window
# moves of each class per conversion, both DACs, averaged over the 128 codes of the element table
MOVES = {1: 9.5, 2: 7.625, 3: 6.5}
RATE = 80e6
# ends of the hz element's plate steps (ns), where its sources' current is averaged
HZ_WINDOWS = [(2.2, 2.4), (4.2, 4.4), (6.2, 6.4), (10.6, 10.8)]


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



def settle_or_note(time, wave, target, band, start, stop, notes, already, late):
    """settle_time's answer, or stop with a note when the wave never moved or never settled."""
    try:
        t, settled = settle_time(time, wave, target, band, start, stop)
    except NoMove:
        notes.append(already)
        t, settled = stop, False
    if not settled:
        notes.append(late)
    return t

def value_at(time, values, t):
    """values at time t (linear interpolation inside the table)."""
    for i in range(1, len(time)):
        if time[i] >= t:
            return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])
    raise BenchError(f"the table ends before {t * 1e9:.3f} ns")


def decisions(columns):
    """For each dec rising edge: (decisive strobe time, s_k rising time, dec time, msb high).

    The outcome line s_k that rose between the decision's first strobe and its dec edge names the
    strobes that decide it (the pair, or cmpM's alone with msb high); the later is the decisive one."""
    time = columns["time"]
    half = columns["v(vdda_pg)"][0] / 2
    decs = crossings(time, columns["v(dec)"], half, True)
    edges = {name: crossings(time, columns[name], half, True) for name in STROBES}
    rises = {k: crossings(time, columns[OUTCOMES[k]], half, True) for k in range(4)}
    found = []
    for t_dec in decs:
        before = sorted(t for name in STROBES for t in edges[name] if t_dec - 1e-9 < t <= t_dec)
        if not before:
            raise BenchError(f"dec rose at {t_dec * 1e9:.3f} ns with no strobe before it")
        lines = [(t, k) for k in range(4) for t in rises[k] if before[0] <= t <= t_dec + 0.5e-9]
        if len(lines) != 1:
            raise BenchError(f"{len(lines)} outcome lines rose around dec at {t_dec * 1e9:.3f} ns, one expected")
        t_s, k = lines[0]
        msb = value_at(time, columns["v(msb)"], t_s) > half
        if msb and k not in MSB_PAIRS:
            raise BenchError(f"s{k} rose at {t_s * 1e9:.3f} ns with msb high, where only s3 or s0 can")
        names = MSB_PAIRS[k] if msb else PAIRS[k]
        pair = [max((t for t in edges[name] if before[0] <= t <= t_s), default=None) for name in names]
        if None in pair:
            raise BenchError(f"s{k} rose at {t_s * 1e9:.3f} ns before its deciding strobes")
        found.append((max(pair), t_s, t_dec, msb))
    return found


def targets(state, vref, vcm):
    """(botp, botn) each state must reach."""
    return {"UP": (vref, 0.0), "DOWN": (0.0, vref), "MID": (vcm, vcm)}[state]


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply whose source current is current (ngspice sign: negative out).

    volts is the supply's voltage, one number or one value a point."""
    if not isinstance(volts, list):
        volts = [volts] * len(time)
    total = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b > a:
            total += -0.5 * (current[i - 1] * volts[i - 1] + current[i] * volts[i]) * (b - a)
    return total


def average(time, values, start, stop):
    """Time average of values over [start, stop]; the table must cover the window."""
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"the table does not cover {start * 1e9:.3g} to {stop * 1e9:.3g} ns")
    total = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b > a:
            total += 0.5 * (values[i - 1] + values[i]) * (b - a)
    return total / (stop - start)


def figures(columns):
    time = columns["time"]
    vdd = columns["v(vdda_pg)"][0]
    vref = columns["v(vref_src)"][0]
    vcm = columns["v(vcm_src)"][0]
    found = decisions(columns)
    if len(found) != len(SEQUENCE):
        raise BenchError(f"{len(found)} decisions (dec rising edges) found, the bench makes {len(SEQUENCE)}")
    out, notes = [], []
    worst, worst_s, s_delay, dec_delay = 0.0, 0.0, 0.0, 0.0
    if not found[0][3]:
        raise BenchError("decision 1 is not an MSB cycle (msb low at its outcome line)")
    residues = {dac: [a - b for a, b in zip(columns[p], columns[q])] for dac, (p, q) in RESIDUES.items()}
    res_msb, res_worst = None, 0.0
    for n, (t_ref, t_s, t_dec, msb) in enumerate(found):
        stop = found[n + 1][0] if n + 1 < len(found) else min(t_ref + WINDOW_NS * 1e-9, time[-1])
        state, name = SEQUENCE[n]
        s_delay = max(s_delay, t_s - t_ref)
        dec_delay = max(dec_delay, t_dec - t_ref)
        for seg in (1, 2, 3):
            times = []
            high, low = targets(state, vref, vcm)
            target = high - low
            difference = [a - b for a, b in zip(columns[f"v(botp{seg})"], columns[f"v(botn{seg})"])]
            t = settle_or_note(time, difference, target, BANDS[seg], t_ref, stop, notes,
                               f"botp{seg} - botn{seg} already sat within {BANDS[seg] * 1e3:g} mV of {target:g} V "
                               f"when decision {n + 1} came: the move before it failed",
                               f"botp{seg} - botn{seg} is not within {BANDS[seg] * 1e3:g} mV of {target:g} V "
                               f"by the end of decision {n + 1}'s window")
            times.append(t - t_ref)
            value = max(times)
            worst = max(worst, value)
            worst_s = max(worst_s, value - (t_s - t_ref))
            out.append((f"{name}_s{seg}_ns", value * 1e9))
        for dac, residue in residues.items():
            final = value_at(time, residue, stop)
            t = settle_or_note(time, residue, final, RESIDUE_BAND, t_s, stop, notes,
                               f"DAC {dac.upper()}'s residue already sat within {RESIDUE_BAND * 1e3:g} mV of its "
                               f"final value when s_k of decision {n + 1} rose",
                               f"DAC {dac.upper()}'s residue is not within {RESIDUE_BAND * 1e3:g} mV of its final "
                               f"value by the end of decision {n + 1}'s window")
            res_worst = max(res_worst, t - t_s)
            if n == 0 and dac == "b":
                res_msb = t - t_s
    out.append(("t_s_ps", s_delay * 1e12))
    out.append(("t_dec_ps", dec_delay * 1e12))
    out.append(("t_loop_ns", worst * 1e9))
    out.append(("t_loop_s_ns", worst_s * 1e9))
    out.append(("t_res_msb_ns", res_msb * 1e9))
    out.append(("t_res_s_ns", res_worst * 1e9))
    start = found[0][0] - 0.2e-9
    shoot = max(max(columns[f"sh{n}{s}"][i] for i in range(len(time)) if time[i] >= start)
                for n in (1, 2, 3) for s in "pn")
    out.append(("shoot_ua", shoot * 1e6))
    shoot = max(max(columns[f"shr{n}{s}"][i] for i in range(len(time)) if time[i] >= start)
                for n in (1, 2, 3) for s in "pn")
    out.append(("shoot_ref_ua", shoot * 1e6))
    half = vdd / 2
    clk = crossings(time, columns["v(clk_s)"], half, True)
    if not clk:
        raise BenchError("clk_s never rises through vdda/2")
    trk = [t for t in crossings(time, columns["v(trk)"], half, False) if t >= clk[0]]
    if not trk:
        raise BenchError("trk never falls through vdda/2 after clk_s rises")
    out.append(("t_trk_ps", (trk[0] - clk[0]) * 1e12))
    times = []
    difference = [a - b for a, b in zip(columns["v(botp5)"], columns["v(botn5)"])]
    try:
        t, settled = settle_time(time, difference, 0.0, BANDS[2], trk[0], found[0][0])
    except NoMove:
        notes.append("botp5 - botn5 already sat within the S2 band at the sampling edge")
        t, settled = found[0][0], False
    if not settled:
        notes.append(f"botp5 - botn5 is not within {BANDS[2] * 1e3:g} mV of 0 by the first decision")
    times.append(t - trk[0])
    out.append(("t_hz_mid_ns", max(times) * 1e9))
    end = min(found[-1][0] + WINDOW_NS * 1e-9, time[-1])
    vbst = columns["v(vbst)"]
    power = 0.0
    for seg in (1, 2, 3):
        boost = energy(time, columns[f"ib{seg}"], vbst, found[0][0] - 0.2e-9, end) / len(SEQUENCE)
        e = energy(time, columns[f"i(vs{seg})"], vdd, found[0][0] - 0.2e-9, end) / len(SEQUENCE) + boost
        out.append((f"e_move_s{seg}_fj", e * 1e15))
        out.append((f"e_bst_s{seg}_fj", boost * 1e15))
        power += MOVES[seg] * e * RATE
    out.append(("p_move_mw", power * 1e3))
    e = energy(time, columns["i(vpg)"], vdd, found[0][0] - 0.2e-9, end)
    out.append(("e_dec_pg_fj", e / len(SEQUENCE) * 1e15))
    leak = max(abs(average(time, columns[name], a * 1e-9, b * 1e-9))
               for name in ("i(vhzp)", "i(vhzn)") for a, b in HZ_WINDOWS)
    out.append(("hz_leak_ua", leak * 1e6))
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
