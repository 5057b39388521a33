#!/usr/bin/env python3
"""Kickback figures of the comparator bench (benches/comparator.sp) from comparator_kick.dat.

Reads $SIGNOFF_DIR/comparator_kick.dat (or the file named as the first argument), an ngspice
wrdata table with one time column and a header of vector names. Each of the six sets in the bench
runs a binary search of its victim's trip point. A firing is a rising crossing of vdda/2 by the
sets' clock. Its gate differential is read 40 ps before that crossing, and its decision from the
victim's held output q 1.25 ns after it, inside the reset phase where the search moves.

The trip point of a set is the middle of the tightest bracket, between the highest differential
decided low and the lowest decided high. The kick of a case is its trip point minus the trip
point of the same victim with its neighbours held in reset. Prints, in mV at the victim's gates:

| figure | meaning |
|---|---|
| kick_a_pos_mv, kick_a_neg_mv | cmpA the victim, cmpM deciding a large positive or negative input |
| kick_m_pos_mv, kick_m_neg_mv | cmpM the victim, cmpA and cmpB deciding large inputs of either sign |
| trip_a_idle_mv, trip_m_idle_mv | the victims' trip points with their neighbours idle |
| kick_mv | the largest magnitude of the four kicks |

A missing or unreadable table, a missing column, fewer firings than the search has, a search whose
decisions all had one sign, or a bracket whose ends cross by more than 0.25 mV exits 1 and prints
no figure. Ends that cross by less (a decision near the trip point that its predecessor moved)
still give the middle of the two.
"""
import os
import sys

from slice_record import BadInput as BenchError, value_at

FIRINGS = 8
# decisions may disagree by this much near the trip point (memory of the previous decision)
CROSSING_MV = 0.25
READ_BEFORE = 40e-12
DECISION_AFTER = 1.25e-9
# set name -> (gate differential column, held decision column)
SETS = {
    "a_pos": ("vd_a_pos", "v(q_a_pos)"),
    "a_neg": ("vd_a_neg", "v(q_a_neg)"),
    "a_idle": ("vd_a_idle", "v(q_a_idle)"),
    "m_pos": ("vd_m_pos", "v(q_m_pos)"),
    "m_neg": ("vd_m_neg", "v(q_m_neg)"),
    "m_idle": ("vd_m_idle", "v(q_m_idle)"),
}
NEEDED = ["time", "v(vdda)", "v(clkk)"] + [name for pair in SETS.values() for name in pair]


def read_table(path):
    """Columns by name from an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names = lines[0]
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise BenchError(f"{path}: missing columns {missing}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise BenchError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not increase")
    return columns


def firings(columns):
    """Rising crossings of vdda/2 by the sets' clock, each with its decision inside the table."""
    time, clock = columns["time"], columns["v(clkk)"]
    half = columns["v(vdda)"][0] / 2
    result = []
    for index in range(1, len(time)):
        if clock[index - 1] < half <= clock[index]:
            share = (half - clock[index - 1]) / (clock[index] - clock[index - 1])
            instant = time[index - 1] + share * (time[index] - time[index - 1])
            if instant - READ_BEFORE >= time[0] and instant + DECISION_AFTER <= time[-1]:
                result.append(instant)
    if len(result) < FIRINGS:
        raise BenchError(f"{len(result)} firings with a decision, the search has {FIRINGS}")
    return result


def trip_point(columns, instants, differential, decision):
    """Middle of the tightest bracket of the search, in mV."""
    time, half = columns["time"], columns["v(vdda)"][0] / 2
    low, high = [], []
    for instant in instants:
        level = 1000 * value_at(time, columns[differential], instant - READ_BEFORE)
        held = value_at(time, columns[decision], instant + DECISION_AFTER)
        (high if held > half else low).append(level)
    if not low or not high:
        raise BenchError(f"{differential}: every decision had one sign, the trip point lies beyond the search")
    top_low, bottom_high = max(low), min(high)
    if top_low > bottom_high + CROSSING_MV:
        raise BenchError(f"{differential}: decided low at {top_low:.3f} mV but high at {bottom_high:.3f} mV")
    return (top_low + bottom_high) / 2


def figures(columns):
    instants = firings(columns)
    trips = {name: trip_point(columns, instants, *pair) for name, pair in SETS.items()}
    result = {
        "kick_a_pos_mv": trips["a_pos"] - trips["a_idle"],
        "kick_a_neg_mv": trips["a_neg"] - trips["a_idle"],
        "kick_m_pos_mv": trips["m_pos"] - trips["m_idle"],
        "kick_m_neg_mv": trips["m_neg"] - trips["m_idle"],
        "trip_a_idle_mv": trips["a_idle"],
        "trip_m_idle_mv": trips["m_idle"],
    }
    kicks = [result[name] for name in ("kick_a_pos_mv", "kick_a_neg_mv", "kick_m_pos_mv", "kick_m_neg_mv")]
    result["kick_mv"] = max(abs(kick) for kick in kicks)
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator_kick.dat")
    try:
        result = figures(read_table(path))
    except BenchError as error:
        print(f"comparator_kick: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
