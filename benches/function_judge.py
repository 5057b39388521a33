#!/usr/bin/env python3
"""Judges the function bench's record (function.dat, written by benches/function.sp).

Each judged level's code is compared with the ideal 2 Vppd code (bad_codes, more than 1 LSB off
or no strobe) and with the slice's own line through its measured full scale (off_centre_codes,
any other code than the line's). Full scale is read from DAC A's residue around the MSB move, as
the comparators see it when they decide.

settle_err_mv bounds how far either DAC's residue is from its final value when the comparators
fire: the residue's movement over the 200 ps before each firing, times 1 / (exp(200 ps / 0.4 ns) - 1)
= 1.54, which is the remaining error of a single-pole tail with a time constant up to 0.4 ns, the
slowest tail seen. fire_step_mv is the change of the residue from just before a firing to the rise
of the outcome line that moves the DAC next. It holds the comparators' own input step when they
enter evaluation (their input pairs leave depletion and draw charge from the floating plate, in
proportion to the residue), so it is printed but judges nothing about settling.

The staircase may end in levels within a millivolt of a decision's threshold (--threshold-levels).
Each of them counts in bad_codes like a code centre, but not in the other figures: it has no line
code to be on, and a decision near its threshold comes late by design.

A missing, empty or garbled record, or a judged conversion without its four firings, fails with
exit status 1.
"""
import argparse
import math
import os
import sys

from slice_record import (FULL_SCALE_VPPD, BadInput, conversions, crossings, ideal_code,
                          read_columns, value_at)

COLUMNS = (["time", "vin", "clk_s", "rst_n", "valid"] + [f"code{i}" for i in range(7)]
           + ["res_a", "res_b", "clkc", "outcome"])
BEFORE_MOVE_S = 1.02e-9  # after the sampling edge, just before decision 1 fires
AFTER_MOVE_S = 3.10e-9  # just before decision 2 fires
BEFORE_FIRING_S = 10e-12
TAIL_WINDOW_S = 200e-12
TAIL_TAU_S = 0.4e-9
FIRINGS = 4


def right(conversion):
    _, vin, code = conversion
    return code is not None and abs(code - ideal_code(vin)) <= 1


def line_code(vin, full_scale):
    """The code of vin on a line whose full scale is full_scale Vppd (clipped to 0..127)."""
    return min(127, max(0, math.floor(64 + vin * 128 / full_scale)))


def full_scale(data, edge, vin):
    """Full scale (Vppd) from DAC A's residue around the MSB move of the conversion at edge."""
    before = value_at(data["time"], data["res_a"], edge + BEFORE_MOVE_S)
    after = value_at(data["time"], data["res_a"], edge + AFTER_MOVE_S)
    units = -48 if vin > 0 else 16
    if before == 0 or vin == 0:
        raise BadInput("no residue to measure full scale")
    gain_in = before / vin
    gain_unit = (after - before) / units
    return 2 * 64 * gain_unit / gain_in


def settle_error(data, edges, period):
    """(worst settling bound, worst firing step) in V over the firings of the conversions at edges."""
    times = data["time"]
    level = max(data["clkc"]) / 2
    if level <= 0:
        raise BadInput("the comparator clock never rises")
    firings = crossings(times, data["clkc"], level)
    moves = crossings(times, data["outcome"], level)
    scale = 1 / (math.exp(TAIL_WINDOW_S / TAIL_TAU_S) - 1)
    settle = step = 0.0
    for edge in edges:
        mine = [firing for firing in firings if edge < firing < edge + period]
        if len(mine) != FIRINGS:
            raise BadInput(f"the conversion sampled at {edge * 1e9:.3f} ns has {len(mine)} firings, not {FIRINGS}")
        for number, firing in enumerate(mine):
            limit = mine[number + 1] if number + 1 < len(mine) else edge + period
            move = next((move for move in moves if firing < move < limit), limit)
            before = firing - BEFORE_FIRING_S
            for name in ("res_a", "res_b"):
                at_firing = value_at(times, data[name], before)
                drift = at_firing - value_at(times, data[name], before - TAIL_WINDOW_S)
                settle = max(settle, scale * abs(drift))
                step = max(step, abs(value_at(times, data[name], move) - at_firing))
    return settle, step


def judge(data, levels, threshold_levels=0):
    found = conversions(data)
    if threshold_levels < 0 or len(found) < levels + threshold_levels:
        raise BadInput(f"only {len(found)} sampling edges after reset release, "
                       f"{levels} + {threshold_levels} levels expected")
    near = found[len(found) - threshold_levels:]
    found = found[:len(found) - threshold_levels]
    judged = found[-levels:]
    bad = sum(not right(one) for one in judged) + sum(not right(one) for one in near)
    first_good = len(found)
    for index in range(len(found) - 1, -1, -1):
        if not right(found[index]):
            break
        first_good = index
    positive = max(judged, key=lambda one: one[1])
    negative = min(judged, key=lambda one: one[1])
    if positive[1] <= 0 or negative[1] >= 0:
        raise BadInput("the judged levels do not reach both sides of zero")
    scale_pos = full_scale(data, positive[0], positive[1])
    scale_neg = full_scale(data, negative[0], negative[1])
    off_centre = sum(code is None or code != line_code(vin, scale_pos if vin > 0 else scale_neg)
                     for _, vin, code in judged)
    period = found[1][0] - found[0][0]
    settle, step = settle_error(data, [edge for edge, _, _ in judged], period)
    figures = {
        "bad_codes": bad,
        "startup_conversions": first_good,
        "off_centre_codes": off_centre,
        "settle_err_mv": 1e3 * settle,
        "fire_step_mv": 1e3 * step,
        "fullscale_pos_vppd": scale_pos,
        "fullscale_neg_vppd": scale_neg,
    }
    figures["fullscale_err_pct"] = 100 * max(abs(value / FULL_SCALE_VPPD - 1) for value in (scale_pos, scale_neg))
    return figures, found + near


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", help="the run's function.dat (default: $SIGNOFF_DIR/function.dat)")
    parser.add_argument("--levels", type=int, default=16, help="judged levels at the end of the staircase")
    parser.add_argument("--threshold-levels", type=int, default=0,
                        help="levels after the judged ones, each within a millivolt of a threshold")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.dat")
    try:
        figures, found = judge(read_columns(path, COLUMNS), args.levels, args.threshold_levels)
    except BadInput as error:
        print(f"function_judge: error: {error}", file=sys.stderr)
        return 1
    for number, (edge, vin, code) in enumerate(found):
        shown = "none" if code is None else str(code)
        print(f"# edge {number}: t {edge * 1e9:.3f} ns, vin {vin:+.5f} V, ideal {ideal_code(vin)}, code {shown}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
