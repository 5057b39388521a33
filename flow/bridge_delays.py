#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the deck picks slow below 1.14 V, typical below 1.26 V and fast above
CORNERS = ("slow", "typ", "fast")
COSIM_PS = 100.0        # the d_cosim instance's own delay, over the slice benches' 90 ps TMAX
# dec, k1 and k0 reach the d_cosim instance this much later than the other inputs, and the
# candidates' buffers give it back: at typical the transistor side's dec (0.80 to 1.05 ns after a
# firing) would otherwise share a time step with clk_b's rise (1.04 ns), and d_cosim then loses the
# outputs of the earlier of the two inputs (doc/notes/sequencer-cosim-lost-output.md)
DEC_SHIFT_PS = {"slow": 0.0, "typ": 400.0, "fast": 0.0}
RAMP_PER_SLEW = 1 / 0.6  # Liberty slews are 20 to 80 %, a dac_bridge ramp is 0 to 100 %

# (model, parameter) in rtl/sar_seq.sp and the figure that fills it
FIELDS = [
    ("seq_in", "rise_delay", "in_rise"),
    ("seq_in", "fall_delay", "in_fall"),
    ("seq_dec", "rise_delay", "dec_in"),
    ("seq_dec", "fall_delay", "dec_in"),
    ("seq_ff", "rise_delay", "frame_rise"),
    ("seq_ff", "fall_delay", "frame_fall"),
    ("seq_cand", "rise_delay", "candidate_rise"),
    ("seq_cand", "fall_delay", "candidate_fall"),
    ("seq_out_ff", "t_rise", "frame_ramp_rise"),
    ("seq_out_ff", "t_fall", "frame_ramp_fall"),
    ("seq_out_mux", "t_rise", "candidate_ramp_rise"),
    ("seq_out_mux", "t_fall", "candidate_ramp_fall"),
    ("seq_rdy", "rise_delay", "ready_rise"),
    ("seq_rdy", "fall_delay", "ready_fall"),
    ("seq_out_rdy", "t_rise", "ready_ramp_rise"),
    ("seq_out_rdy", "t_fall", "ready_ramp_fall"),
]


class BadReport(Exception):
    pass


def parse(path, corner):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise BadReport(f"{path}: not the bridge report of corner {corner}")
    inputs, outputs = [], {"frame": [], "candidate": []}
    earliest = None
    ready = None
    constants = 0
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "input":
            match = re.fullmatch(rf"input \S+ rise ({NUMBER}) fall ({NUMBER})", line.strip())
            if not match:
                raise BadReport(f"{path}: garbled line: {line.strip()}")
            inputs.append((float(match.group(1)), float(match.group(2))))
        elif fields[0] in outputs:
            match = re.fullmatch(rf"\S+ \S+ rise ({NUMBER}) slew ({NUMBER}) fall ({NUMBER}) slew ({NUMBER})",
                                 line.strip())
            if not match:
                raise BadReport(f"{path}: garbled line: {line.strip()}")
            outputs[fields[0]].append(tuple(float(value) for value in match.groups()))
        elif fields[0] == "earliest":
            match = re.fullmatch(rf"earliest rise ({NUMBER}) fall ({NUMBER})", line.strip())
            if not match or earliest is not None:
                raise BadReport(f"{path}: garbled line: {line.strip()}")
            earliest = (float(match.group(1)), float(match.group(2)))
        elif fields[0] == "ready":
            match = re.fullmatch(rf"ready rdy rise ({NUMBER}) slew ({NUMBER}) fall ({NUMBER}) slew ({NUMBER})"
                                 rf" earliest_rise ({NUMBER}) earliest_fall ({NUMBER}) cover ({NUMBER})",
                                 line.strip())
            if not match or ready is not None:
                raise BadReport(f"{path}: garbled line: {line.strip()}")
            ready = tuple(float(value) for value in match.groups())
        elif fields[0] == "constant" and len(fields) == 2:
            constants += 1
        else:
            raise BadReport(f"{path}: unexpected line: {line.strip()}")
    if not inputs or not outputs["frame"] or not outputs["candidate"] or earliest is None or ready is None:
        raise BadReport(f"{path}: inputs, frame outputs, candidates, the earliest candidate and rdy are not all there")
    if len(outputs["frame"]) != 11 or len(outputs["candidate"]) + constants != 144:
        raise BadReport(f"{path}: {len(outputs['frame'])} frame outputs and "
                        f"{len(outputs['candidate'])} + {constants} candidates")
    return inputs, outputs, earliest, ready


def mean(values):
    return sum(values) / len(values)


def delays(path, corner):
    """Bridge delays in ps: the input buffer; each frame output's delay from clk_b's rise at the
    pin and each candidate's from dec's rise at the pin, less its input bridge, the d_cosim
    instance and half the output ramp, the frame outputs at their mean and the candidates at the
    latest pin of each edge; rdy's from dec's rise on its one path; and the earliest candidate
    change after dec's rise (reported only). rdy, with the time phase_gen's window stays open after
    it for a driver to follow a candidate (the constraints' rdy_cover), must come after the latest
    candidate has finished its ramp (ready_lag at least 0)."""
    inputs, outputs, earliest, ready = parse(path, corner)
    # One delay serves both edges of every input. The sequencer samples k1 and k0 on dec's rise,
    # and a bridge slower to fall than to rise would move a falling k1 past a rising dec.
    both = 1000 * mean([(rise + fall) / 2 for rise, fall in inputs])
    result = {"in_rise": both, "in_fall": both, "dec_in": both + DEC_SHIFT_PS[corner]}
    for kind, ports in outputs.items():
        ramp_rise = [1000 * slew * RAMP_PER_SLEW for _, slew, _, _ in ports]
        ramp_fall = [1000 * slew * RAMP_PER_SLEW for _, _, _, slew in ports]
        bridge = result["dec_in"] if kind == "candidate" else result["in_rise"]
        rise = [1000 * arrival - bridge - COSIM_PS - ramp / 2
                for (arrival, _, _, _), ramp in zip(ports, ramp_rise)]
        fall = [1000 * arrival - bridge - COSIM_PS - ramp / 2
                for (_, _, arrival, _), ramp in zip(ports, ramp_fall)]
        pick = max if kind == "candidate" else mean
        result[f"{kind}_rise"] = pick(rise)
        result[f"{kind}_fall"] = pick(fall)
        # every frame output has its own delay, the candidates all have the latest
        shortest = min(rise + fall) if kind == "frame" else min(result[f"{kind}_rise"], result[f"{kind}_fall"])
        if shortest < 1:
            raise BadReport(f"{path}: a {kind} output comes before its input bridge and ramp")
        result[f"{kind}_ramp_rise"] = mean(ramp_rise)
        result[f"{kind}_ramp_fall"] = mean(ramp_fall)
        result[f"{kind}_spread"] = max(rise + fall) - min(rise + fall)
    rise_at, rise_slew, fall_at, fall_slew, earliest_rise, earliest_fall, cover = ready
    if cover < 0:
        raise BadReport(f"{path}: a negative cover")
    ramp_rise, ramp_fall = 1000 * rise_slew * RAMP_PER_SLEW, 1000 * fall_slew * RAMP_PER_SLEW
    # At typical dec's input bridge is DEC_SHIFT_PS longer than the port buffer, and rdy, which
    # comes sooner after dec than that shift and the instance's delay, can't give it back: its
    # buffer is then 1 ps and the deck's rdy later than the routed one by ready_clamp (the later
    # rdy only makes a capture wait longer).
    rise = 1000 * rise_at - result["dec_in"] - COSIM_PS - ramp_rise / 2
    fall = 1000 * fall_at - result["dec_in"] - COSIM_PS - ramp_fall / 2
    result["ready_rise"] = max(rise, 1.0)
    result["ready_fall"] = max(fall, 1.0)
    result["ready_clamp"] = max(result["ready_rise"] - rise, result["ready_fall"] - fall)
    if result["ready_clamp"] > DEC_SHIFT_PS[corner]:
        raise BadReport(f"{path}: rdy comes before its input bridge and ramp")
    result["ready_ramp_rise"] = ramp_rise
    result["ready_ramp_fall"] = ramp_fall
    ports = outputs["candidate"]
    result["latest_pin_rise"] = 1000 * max(arrival for arrival, _, _, _ in ports)
    result["latest_pin_fall"] = 1000 * max(arrival for _, _, arrival, _ in ports)
    result["earliest_pin_rise"] = 1000 * earliest[0]
    result["earliest_pin_fall"] = 1000 * earliest[1]
    if min(earliest) <= 0 or result["earliest_pin_rise"] > result["latest_pin_rise"] \
            or result["earliest_pin_fall"] > result["latest_pin_fall"]:
        raise BadReport(f"{path}: the earliest candidate is not between dec's rise and the latest")
    if earliest_rise > rise_at or earliest_fall > fall_at:
        raise BadReport(f"{path}: rdy's earliest arrival is after its latest")
    # rdy's earliest crossing, and the time phase_gen's window stays open after it for a driver
    # to follow its candidate (cover), against the end of the latest candidate's ramp
    cand_end = max(result["latest_pin_rise"] + result["candidate_ramp_rise"] / 2,
                   result["latest_pin_fall"] + result["candidate_ramp_fall"] / 2)
    result["ready_lag"] = 1000 * (min(earliest_rise, earliest_fall) + cover) - cand_end
    return result


def selector(values):
    slow, typ, fast = (f"{value:.1f}p" for value in values)
    return f"{{vdd < 1.14 ? {slow} : vdd < 1.26 ? {typ} : {fast}}}"


def write_deck(deck_text, table):
    """Replace each bridge parameter's selector in the deck, which must hold each exactly once."""
    lines = deck_text.split("\n")
    for model, parameter, key in FIELDS:
        starts = [i for i, line in enumerate(lines) if line.startswith(f".model {model} ")]
        if len(starts) != 1:
            raise BadReport(f"deck: {len(starts)} definitions of {model}")
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        pattern = re.compile(rf"\b{parameter}=\{{vdd < 1\.14 \? [^{{}}]* : vdd < 1\.26 \? [^{{}}]* : [^{{}}]*\}}")
        hits = [i for i in range(starts[0], end) if pattern.search(lines[i])]
        if len(hits) != 1:
            raise BadReport(f"deck: {parameter} of {model} found {len(hits)} times")
        values = [table[corner][key] for corner in CORNERS]
        lines[hits[0]] = pattern.sub(f"{parameter}={selector(values)}", lines[hits[0]])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir", help="folder of flow/run.sh")
    parser.add_argument("--deck", default=str(ROOT / "rtl" / "sar_seq.sp"))
    parser.add_argument("--check", action="store_true", help="fail if the deck differs")
    args = parser.parse_args(argv)
    try:
        table = {corner: delays(Path(args.outdir) / "sta" / corner / "bridges.rpt", corner)
                 for corner in CORNERS}
        deck = Path(args.deck)
        old = deck.read_text()
        new = write_deck(old, table)
    except (BadReport, OSError) as error:
        print(f"bridge_delays.py: {error}", file=sys.stderr)
        return 1
    keys = list(dict.fromkeys(key for _, _, key in FIELDS))
    for key in keys + ["frame_spread", "candidate_spread", "latest_pin_rise", "latest_pin_fall",
                       "earliest_pin_rise", "earliest_pin_fall", "ready_clamp", "ready_lag"]:
        print(f"{key}: " + " ".join(f"{table[corner][key]:.1f}" for corner in CORNERS) + " ps")
    late = [corner for corner in CORNERS if table[corner]["ready_lag"] < 0]
    if late:
        print(f"bridge_delays.py: rdy and its cover end before the latest candidate's ramp at "
              f"{', '.join(late)}", file=sys.stderr)
        return 1
    if args.check:
        if new != old:
            print(f"bridge_delays.py: {deck} differs from the timing reports", file=sys.stderr)
            return 1
        return 0
    deck.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
