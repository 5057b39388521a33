#!/usr/bin/env python3
"""Judges the function bench's run (benches/function.sp) and prints its figures.

Input: function.dat in the run folder ($SIGNOFF_DIR, or --data), written by the deck's wrdata with
wr_singlescale and wr_vecnames: a header line, then columns
    time, vin_d (ideal source, differential), clk_s, rst_n, valid, code0 .. code6, res_a
where res_a is DAC A's differential top plate.

Figures (printed as "name = value"):
    bad_codes            judged levels (the last --levels sampling edges of the staircase) whose
                         conversion gave no valid strobe, or a code more than 1 off the ideal
                         2 Vppd code of the input at its sampling edge
    startup_conversions  sampling edges after reset release whose conversion was missing or wrong,
                         before the first edge from which every conversion is right
    fullscale_pos_vppd, fullscale_neg_vppd, fullscale_err_pct
                         full scale from DAC A's residue at the extreme levels (design review R2):
                         g_in = res_a just before decision 1 fires / vin, g_unit = change of res_a
                         until just before decision 2 fires / units moved (48 down for a positive input, 16 up for a
                         negative one: DAC A holds the upper threshold for a positive input and the
                         lower one for a negative input), full scale = 2 * 64 * g_unit / g_in: the
                         full scale as the comparators see it when they decide (a DAC that has not
                         settled by then shows here too).

Sampling edges and strobes are read as benches/slice_record.py says. Exit status 1, with a
message, for a missing, empty or garbled input.
"""
import argparse
import os
import sys

from slice_record import FULL_SCALE_VPPD, BadInput, conversions, ideal_code, read_columns, value_at

COLUMNS = ["time", "vin", "clk_s", "rst_n", "valid"] + [f"code{i}" for i in range(7)] + ["res_a"]
BEFORE_MOVE_S = 1.02e-9  # after the sampling edge: just before decision 1 fires (1.042 ns)
AFTER_MOVE_S = 3.10e-9  # after the MSB move, just before decision 2 fires (3.125 ns)


def right(conversion):
    _, vin, code = conversion
    return code is not None and abs(code - ideal_code(vin)) <= 1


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


def judge(data, levels):
    found = conversions(data)
    if len(found) < levels:
        raise BadInput(f"only {len(found)} sampling edges after reset release, {levels} levels expected")
    judged = found[-levels:]
    bad = sum(not right(one) for one in judged)
    first_good = len(found)
    for index in range(len(found) - 1, -1, -1):
        if not right(found[index]):
            break
        first_good = index
    positive = max(judged, key=lambda one: one[1])
    negative = min(judged, key=lambda one: one[1])
    if positive[1] <= 0 or negative[1] >= 0:
        raise BadInput("the judged levels do not reach both sides of zero")
    figures = {
        "bad_codes": bad,
        "startup_conversions": first_good,
        "fullscale_pos_vppd": full_scale(data, positive[0], positive[1]),
        "fullscale_neg_vppd": full_scale(data, negative[0], negative[1]),
    }
    figures["fullscale_err_pct"] = 100 * max(abs(figures[key] / FULL_SCALE_VPPD - 1)
                                             for key in ("fullscale_pos_vppd", "fullscale_neg_vppd"))
    return figures, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", help="the run's function.dat (default: $SIGNOFF_DIR/function.dat)")
    parser.add_argument("--levels", type=int, default=16, help="judged levels at the end of the staircase")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.dat")
    try:
        figures, found = judge(read_columns(path, COLUMNS), args.levels)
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
