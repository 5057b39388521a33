#!/usr/bin/env python3
"""Block parameters of the slice's real-number model at one corner and seed (model/params.md)."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SEQUENCER = ROOT / "rtl" / "sar_seq.sp"

DACS = ("a", "b")
SIDES = ("p", "n")
ELEMENTS = ("10", "11", "12", "20", "21", "22", "30", "31", "32")
TOPS = tuple(dac + side for dac in DACS for side in SIDES)
CLASSES = ("s1", "s2", "s3")
STATES = ("mid", "up", "down")
VIN_CM = 0.6

# array deck: the order in which its ports are stepped, and its slots (model/decks/array.sp)
ARRAY_PORTS = tuple(f"t{top}" for top in TOPS) + tuple(
    f"b{dac}{side}{element}" for dac in DACS for element in ELEMENTS for side in SIDES) + ("vcm",)
TOP_SLOT = 0.8e-9
BOTTOM_SLOT = 0.15e-9
ARRAY_STEP = 0.01
SYMMETRY_F = 0.5e-15

# driver deck: six moves of outcome line 3, one every MOVE from FIRST_MOVE (model/decks/driver.sp)
FIRST_MOVE = 1e-9
MOVE = 2e-9
MOVE_STATES = ("mid", "up", "down", "mid", "down", "up", "mid")
DRIVEN = {"s1": ("v(bap10)", "v(ban10)", "v(q1)"), "s2": ("v(bap20)", "v(ban20)", "v(q2)"),
          "s3": ("v(bap30)", "v(ban30)", "v(q3)")}
SETTLE_FROM = 0.1
SETTLE_TO = 0.01
# a move has settled if its plates moved by less than this share of its swing in its last STILL
STILL = 200e-12
STILL_SHARE = 1e-3

# phase_gen deck and the frame of the slice (model/decks/phase_gen.sp); the tracking switch's
# resistance is read twice after trk rises, and the two reads must agree
SAMPLE_PERIOD = 12.5e-9
BIT = SAMPLE_PERIOD / 6
TRACK_SLOT = 4
RON_READS = (1.8e-9, 2.2e-9)
RON_AGREE = 0.02

# comparator and kick decks: the offset bench's schedule (benches/offset.sp)
T0 = 1e-9
TPER = 2.08333e-9
ATT = 0.93
READ_BEFORE = 40e-12
DECISION_AFTER = 1.3e-9
OFFSET_LAST_STEP = 0.1
KICK_LAST_STEP = 0.2
# search: (first firing, last firing, gate differential, held decision)
SEARCHES = {
    "a": (0, 6, "a", "v(qa)"),
    "b": (0, 6, "b", "v(qb)"),
    "m_0": (7, 13, "m", "v(qm)"),
    "m_p2": (14, 16, "m", "v(qm)"),
    "m_p8": (17, 20, "m", "v(qm)"),
    "m_p32": (21, 26, "m", "v(qm)"),
    "m_m2": (27, 29, "m", "v(qm)"),
    "m_m8": (30, 33, "m", "v(qm)"),
    "m_m32": (34, 39, "m", "v(qm)"),
}
KICK_SEARCHES = {"up": (0, 3, "a", "v(qa)", "a"), "down": (4, 7, "b", "v(qb)", "b")}
FIRINGS = 40
FIT_RANGE_MV = (0.5, 20.0)
FIT_POINTS = 5
FIT_SPAN = 4.0

BENCH_KEYS = ("vdd", "vref", "vcm", "rref", "rcm", "rsrc")


class ParamsError(Exception):
    pass


def read_table(path, needed):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name, as arrays."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise ParamsError(f"{path}: no data")
    names = rows[0]
    missing = [name for name in ["time", *needed] if name not in names]
    if missing:
        raise ParamsError(f"{path}: missing columns {missing}")
    try:
        data = numpy.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ParamsError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ParamsError(f"{path}: rows do not match the header's {len(names)} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise ParamsError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        raise ParamsError(f"{path}: time does not increase")
    return columns


def value_at(columns, name, instant):
    time_axis = columns["time"]
    if not time_axis[0] <= instant <= time_axis[-1]:
        raise ParamsError(f"{name}: {instant:.4g} s lies outside the run")
    return float(numpy.interp(instant, time_axis, columns[name]))


def crossing(columns, name, level, start, stop, rising):
    """First crossing of level by a column within [start, stop], linearly interpolated."""
    time_axis, values = columns["time"], columns[name]
    inside = numpy.nonzero((time_axis >= start) & (time_axis <= stop))[0]
    for index in inside[1:]:
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return float(time_axis[index - 1] + share * (time_axis[index] - time_axis[index - 1]))
    edge = "rise" if rising else "fall"
    raise ParamsError(f"{name}: no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")


# array

def slot(index):
    if index < len(TOPS):
        start = index * TOP_SLOT
        return start, start + TOP_SLOT
    start = len(TOPS) * TOP_SLOT + (index - len(TOPS)) * BOTTOM_SLOT
    return start, start + BOTTOM_SLOT


def capacitance_matrix(columns):
    """matrix[j][k]: capacitance between port j and stepped port k; the diagonal is a port's total."""
    size = len(ARRAY_PORTS)
    matrix = numpy.zeros((size, size))
    for k in range(size):
        start, stop = slot(k)
        for j, port in enumerate(ARRAY_PORTS):
            name = f"v(q_{port})"
            charge = (value_at(columns, name, stop) - value_at(columns, name, start)) * 1e-12
            matrix[j, k] = (-charge if j == k else charge) / ARRAY_STEP
    return matrix


def array_parameters(columns):
    matrix = capacitance_matrix(columns)
    worst = float(numpy.max(numpy.abs(matrix - matrix.T)))
    if worst > SYMMETRY_F:
        raise ParamsError(f"array: capacitances differ by {worst * 1e15:.2f} fF between the two directions "
                          "of one pair, so some charge had not settled within its slot")
    index = {port: number for number, port in enumerate(ARRAY_PORTS)}
    result = {}
    for top in TOPS:
        row = index[f"t{top}"]
        elements = 0.0
        for element in ELEMENTS:
            column = index[f"b{top}{element}"]
            coupling = matrix[row, column]
            result[f"c_{top}_{element}"] = coupling
            result[f"cb_{top}_{element}"] = matrix[column, column] - coupling
            elements += coupling
        result[f"c_{top}_t"] = matrix[row, index["vcm"]]
        result[f"ctop_{top}"] = matrix[row, row] - elements - result[f"c_{top}_t"]
    bad = [name for name, value in result.items() if not value > 0]
    if bad:
        raise ParamsError(f"array: capacitances not positive: {bad}")
    return result


# drivers and sampling

def log_crossing(time_axis, error, level):
    """Time after which error stays below level: the last crossing, interpolated in log(error)."""
    above = numpy.nonzero(error >= level)[0]
    if len(above) == 0:
        return float(time_axis[0])
    last = above[-1]
    if last == len(error) - 1:
        raise ParamsError(f"still {error[-1]:.3g} V from its level at the end of its move, above {level:.3g} V")
    high, low = error[last], error[last + 1]
    if low <= 0:
        share = 1.0 if high == level else (high - level) / (high - low)
    else:
        share = (math.log(high) - math.log(level)) / (math.log(high) - math.log(low))
    return float(time_axis[last] + share * (time_axis[last + 1] - time_axis[last]))


def move_figures(columns, plates, charge, outcome_rise, start, stop):
    """Half-way delay, settling time constant and vref charge of one move of one element."""
    positive, negative = plates
    inside = numpy.nonzero((columns["time"] >= start) & (columns["time"] <= stop))[0]
    time_axis = columns["time"][inside]
    difference = columns[positive][inside] - columns[negative][inside]
    first, last = difference[0], difference[-1]
    swing = abs(last - first)
    if swing < 0.1:
        raise ParamsError(f"{positive}: the move between {start:.4g} and {stop:.4g} s spans only {swing:.3g} V")
    drift = abs(last - numpy.interp(time_axis[-1] - STILL, time_axis, difference))
    if drift > STILL_SHARE * swing:
        raise ParamsError(f"{positive}: still moving {drift * 1e3:.2f} mV in the last {STILL * 1e12:.0f} ps "
                          f"of the move between {start:.4g} and {stop:.4g} s")
    half = (first + last) / 2
    after = numpy.nonzero(time_axis > outcome_rise)[0]
    crossed = [index for index in after[1:] if (difference[index - 1] - half) * (difference[index] - half) <= 0
               and difference[index] != difference[index - 1]]
    if not crossed:
        raise ParamsError(f"{positive}: never half-way in the move after {outcome_rise:.4g} s")
    index = crossed[0]
    share = (half - difference[index - 1]) / (difference[index] - difference[index - 1])
    half_time = time_axis[index - 1] + share * (time_axis[index] - time_axis[index - 1])
    tail = numpy.nonzero(time_axis >= half_time)[0]
    error = numpy.abs(difference[tail] - last)
    early = log_crossing(time_axis[tail], error, SETTLE_FROM * swing)
    late = log_crossing(time_axis[tail], error, SETTLE_TO * swing)
    tau = (late - early) / math.log(SETTLE_FROM / SETTLE_TO)
    drawn = -(value_at(columns, charge, stop) - value_at(columns, charge, start)) * 1e-12
    return half_time - outcome_rise, tau, drawn


def driver_parameters(columns):
    vdd = columns["v(vdda_drv)"][0]
    result = {}
    for name, (positive, negative, charge) in DRIVEN.items():
        delays, constants = [], []
        levels = {(state, side): [] for state in STATES for side in SIDES}
        for move in range(len(MOVE_STATES) - 1):
            nominal = FIRST_MOVE + move * MOVE
            start, stop = nominal - 0.1e-9, nominal + MOVE - 0.1e-9
            outcome_rise = crossing(columns, "v(s3)", vdd / 2, nominal - 0.2e-9, nominal + 0.3e-9, True)
            delay, tau, drawn = move_figures(columns, (positive, negative), charge, outcome_rise, start, stop)
            delays.append(delay)
            constants.append(tau)
            source, target = MOVE_STATES[move], MOVE_STATES[move + 1]
            result[f"qref_{name}_{source}_{target}"] = drawn
            levels[(target, "p")].append(value_at(columns, positive, stop))
            levels[(target, "n")].append(value_at(columns, negative, stop))
        result[f"tdel_{name}"] = max(delays)
        result[f"tau_{name}"] = max(constants)
        for (state, side), values in levels.items():
            result[f"lvl_{name}_{state}_{side}"] = sum(values) / len(values)
    return result


def on_resistance(columns, track):
    """The tracking switch's resistance once its gate has boosted, from two reads that must agree."""
    readings = []
    for delay in RON_READS:
        instant = track + delay
        current = -value_at(columns, "i(vta)", instant)
        if not current > 0:
            raise ParamsError(f"bootstrap: no current through the tracking switch at {instant:.4g} s")
        readings.append((value_at(columns, "v(topa)", instant) - value_at(columns, "v(vinp)", instant)) / current)
    if abs(readings[1] - readings[0]) > RON_AGREE * readings[1]:
        raise ParamsError(f"bootstrap: on-resistance still moving, {readings[0]:.2f} then {readings[1]:.2f} ohm")
    return readings[1]


def phase_gen_parameters(columns):
    """Decode delay (decisive strobe to outcome line), the complement's lead on the outcome line,
    tracking time and the tracking switch's resistance, from the frame of the phase_gen deck."""
    vdd = columns["v(vdda_clk)"][0]
    end = columns["time"][-1]
    sample = crossing(columns, "v(clk_s)", vdd / 2, 0, end, True)
    fall = crossing(columns, "v(trk)", vdd / 2, sample, end, False) - sample
    strobe = crossing(columns, "v(dpa)", vdd / 2, sample, end, True)
    outcome = crossing(columns, "v(s3)", vdd / 2, strobe - 0.2e-9, end, True)
    complement = crossing(columns, "v(sb3)", vdd / 2, strobe - 0.2e-9, end, False)
    slot_edge = crossing(columns, "v(seq)", vdd / 2, strobe, end, True)
    track = crossing(columns, "v(trk)", vdd / 2, slot_edge, end, True)
    return {"decode": outcome - strobe, "lead": outcome - complement,
            "t_trk": SAMPLE_PERIOD + fall - TRACK_SLOT * BIT - (track - slot_edge),
            "ron_trk": on_resistance(columns, track)}


# comparators

def gate(columns, which, instant):
    if which == "m":
        return (value_at(columns, "gate_a", instant) + value_at(columns, "gate_b", instant)) / 2
    return value_at(columns, f"gate_{which}", instant)


def search_result(columns, first, last, which, held, last_step):
    """Trip point (mV at the gates) as the offset bench reads it, and the search's decisions."""
    vdd = columns["v(vdda)"][0]
    decisions = [value_at(columns, held, T0 + n * TPER + DECISION_AFTER) > vdd / 2 for n in range(first, last + 1)]
    if all(decisions) or not any(decisions):
        raise ParamsError(f"search of firings {first}-{last} decided one way every time: its trip point lies "
                          "at or beyond the edge of its reach")
    read = T0 + last * TPER
    level = 1000 * gate(columns, which, read - READ_BEFORE)
    sign = 2 * value_at(columns, held, read + DECISION_AFTER) / vdd - 1
    return level - last_step * ATT * sign


def offsets(columns):
    return {name: search_result(columns, first, last, which, held, OFFSET_LAST_STEP)
            for name, (first, last, which, held) in SEARCHES.items()}


def firing_trip(found, comparator, firing):
    """The trip point that comparator had at a firing of the offset searches, or None."""
    if comparator in ("a", "b"):
        return found[comparator]
    for name, (first, last, which, _) in SEARCHES.items():
        if which == "m" and first <= firing <= last:
            return found[name]
    return None


def decision_times(columns, found):
    """(input mV, decision, firing-to-strobe time s) of each comparator at each firing."""
    vdd = columns["v(vdda)"][0]
    points = {comparator: [] for comparator in ("a", "b", "m")}
    for firing in range(FIRINGS):
        nominal = T0 + firing * TPER
        fire = crossing(columns, "v(clkc)", vdd / 2, nominal - 0.2e-9, nominal + 0.3e-9, True)
        for comparator in points:
            trip = firing_trip(found, comparator, firing)
            if trip is None:
                continue
            strobes = []
            for sign, strobe in ((1, f"v(dp{comparator})"), (-1, f"v(dn{comparator})")):
                try:
                    strobes.append((crossing(columns, strobe, vdd / 2, fire, fire + TPER / 2, True), sign))
                except ParamsError:
                    pass
            if not strobes:
                continue
            instant, sign = min(strobes)
            level = 1000 * gate(columns, comparator, nominal - READ_BEFORE) - trip
            points[comparator].append((level, sign, instant - fire))
    return points


def fit_regeneration(points, name):
    """t(v) = t1 - tau ln(|v| / 1 mV) by least squares over the inputs inside FIT_RANGE_MV."""
    low, high = FIT_RANGE_MV
    used = [(level, sign, delay) for level, sign, delay in points if low <= abs(level) <= high]
    wrong = [level for level, sign, _ in used if sign * level < 0]
    if wrong:
        raise ParamsError(f"cmp{name.upper()} decided against inputs of {wrong} mV")
    magnitudes = [abs(level) for level, _, _ in used]
    if len(used) < FIT_POINTS or max(magnitudes) < FIT_SPAN * min(magnitudes):
        raise ParamsError(f"cmp{name.upper()}: {len(used)} firings in {low}-{high} mV, too few or too close "
                          "together for its regeneration")
    design = numpy.array([[1.0, -math.log(magnitude)] for magnitude in magnitudes])
    times = numpy.array([delay for _, _, delay in used])
    (first, tau), *_ = numpy.linalg.lstsq(design, times, rcond=None)
    if not tau > 0:
        raise ParamsError(f"cmp{name.upper()}: decision time does not fall with the input")
    return float(first), float(tau)


def comparator_parameters(columns):
    found = offsets(columns)
    fits = {name: fit_regeneration(points, name) for name, points in decision_times(columns, found).items()}
    return found, fits


def comparator_timing(fits, decode):
    """cmp_t1mv from the slowest comparator's fit plus the decode delay, and the largest tau."""
    slowest = max(first for first, _ in fits.values())
    return slowest + decode, max(tau for _, tau in fits.values())


def kick_parameters(columns, found):
    result = {}
    for name, (first, last, which, held, reference) in KICK_SEARCHES.items():
        result[name] = search_result(columns, first, last, which, held, KICK_LAST_STEP) - found[reference]
    return result


# parameter file

def bench_values(environment):
    values = {}
    for key in BENCH_KEYS:
        text = environment.get(f"SIGNOFF_{key.upper()}", "")
        try:
            values[key] = float(text)
        except ValueError:
            raise ParamsError(f"SIGNOFF_{key.upper()} is {text!r}, not a number") from None
    values["vin_cm"] = VIN_CM
    return values


def parameter_names():
    names = [*BENCH_KEYS, "vin_cm"]
    for top in TOPS:
        names += [f"c_{top}_{element}" for element in ELEMENTS] + [f"c_{top}_t"]
        names += [f"cb_{top}_{element}" for element in ELEMENTS] + [f"ctop_{top}"]
    names += ["vos_a", "vos_b", "vos_m_0", "vos_m_p2", "vos_m_m2", "vos_m_p8", "vos_m_m8", "vos_m_p32",
              "vos_m_m32", "cmp_t1mv", "cmp_tau", "kick_up", "kick_down"]
    for name in CLASSES:
        names += [f"lvl_{name}_{state}_{side}" for state in STATES for side in SIDES]
        names += [f"qref_{name}_{source}_{target}" for source in STATES for target in STATES if source != target]
        names += [f"tdel_{name}", f"tau_{name}"]
    return names + ["ron_trk", "t_trk"]


def write_parameters(path, values, comments):
    names = parameter_names()
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise ParamsError(f"parameter list out of step: missing {missing}, unknown {extra}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ParamsError(f"parameters not finite: {bad}")
    lines = [f"# {comment}" for comment in comments] + [f"{name} {values[name]:.9g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


# decks

def sequencer_models(text):
    """The bridge and flip-flop models that give track_en its delay in rtl/sar_seq.sp."""
    lines = text.splitlines()
    cards = []
    for model in ("seq_in", "seq_ff", "seq_out_ff"):
        starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".model", model]]
        if len(starts) != 1:
            raise ParamsError(f"{SEQUENCER}: {len(starts)} definitions of model {model}")
        index = starts[0]
        cards.append(lines[index])
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            cards.append(lines[index])
    return "\n".join(cards)


def render(template, tokens):
    text = template
    for name in sorted(tokens, key=len, reverse=True):
        text = text.replace(f"${name}", tokens[name])
    left = sorted(set(re.findall(r"\$[A-Z][A-Z0-9_]*", text)))
    if left:
        raise ParamsError(f"deck tokens without a value: {left}")
    return text


def complaints_of(text):
    """ngspice's lines that void a run. A failed gmin stepping does not, when source stepping then
    finds the operating point."""
    lines = [line.strip() for line in text.splitlines()
             if re.search(r"error|too small|fail", line, re.IGNORECASE)]
    if re.search(r"source stepping completed", text, re.IGNORECASE):
        lines = [line for line in lines if not re.search(r"gmin stepping failed", line, re.IGNORECASE)]
    return lines


def run_deck(name, folder, tokens, data):
    """Runs model/decks/<name>.sp in folder and returns its table and run time."""
    deck = Path(folder) / f"{name}.sp"
    table = Path(folder) / data
    log = Path(folder) / f"{name}.log"
    deck.write_text(render((DECKS / f"{name}.sp").read_text(), tokens))
    if table.exists():
        table.unlink()
    started = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    if done.returncode != 0:
        raise ParamsError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    complaints = complaints_of(log.read_text(errors="replace"))
    if complaints:
        raise ParamsError(f"{name}: {complaints[0]} (see {log})")
    return table, elapsed


def main():
    environment = os.environ
    try:
        folder = environment.get("SIGNOFF_DIR", "")
        header = environment.get("SIGNOFF_HEADER", "")
        netlist = environment.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not path or not Path(path).exists():
                raise ParamsError(f"{name} is {path!r}, which does not exist")
        (Path(folder) / "params.txt").unlink(missing_ok=True)
        values = bench_values(environment)
        tokens = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                  "SEQUENCER_MODELS": sequencer_models(SEQUENCER.read_text())}
        times = {}

        path, times["array"] = run_deck("array", folder, tokens, "array.dat")
        values.update(array_parameters(read_table(
            path, [f"v(q_{port})" for port in ARRAY_PORTS])))

        path, times["phase_gen"] = run_deck("phase_gen", folder, tokens, "phase_gen.dat")
        frame = phase_gen_parameters(read_table(path, ["v(vdda_clk)", "v(clk_s)", "v(seq)", "v(trk)", "v(dpa)",
                                                       "v(s3)", "v(sb3)", "v(vinp)", "v(topa)", "i(vta)"]))
        decode = frame["decode"]
        values["t_trk"] = frame["t_trk"]
        values["ron_trk"] = frame["ron_trk"]

        path, times["driver"] = run_deck("driver", folder, dict(tokens, SB_LEAD=f"{frame['lead']:.4e}"),
                                         "driver.dat")
        values.update(driver_parameters(read_table(
            path, ["v(vdda_drv)", "v(s3)"] + [name for plates in DRIVEN.values() for name in plates])))

        path, times["comparator"] = run_deck("comparator", folder, tokens, "comparator.dat")
        columns = read_table(path, ["v(vdda)", "v(clkc)", "gate_a", "gate_b", "v(qa)", "v(qm)", "v(qb)"]
                             + [f"v({strobe}{name})" for strobe in ("dp", "dn") for name in "amb"])
        found, fits = comparator_parameters(columns)
        for name, offset in found.items():
            values[f"vos_{name}"] = offset * 1e-3
        values["cmp_t1mv"], values["cmp_tau"] = comparator_timing(fits, decode)

        kick_tokens = dict(tokens, VOS_A=f"{found['a']:.6f}", VOS_B=f"{found['b']:.6f}")
        path, times["kick"] = run_deck("kick", folder, kick_tokens, "kick.dat")
        kicks = kick_parameters(read_table(path, ["v(vdda)", "gate_a", "gate_b", "v(qa)", "v(qb)"]), found)
        values["kick_up"] = kicks["up"] * 1e-3
        values["kick_down"] = kicks["down"] * 1e-3

        seed = environment.get("SIGNOFF_SEED", "") or "none (nominal)"
        comments = [
            f"corner {environment.get('SIGNOFF_CORNER', '?')}, mismatch seed {seed}: schematic blocks, "
            "extracted array (model/params.py)",
            "deck run times (s): " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in times.items()),
            "firing-to-strobe fits (t1 ps, tau ps): " + ", ".join(
                f"cmp{name.upper()} {first * 1e12:.1f} {tau * 1e12:.1f}" for name, (first, tau) in fits.items())
            + f"; decode {decode * 1e12:.1f} ps",
        ]
        write_parameters(Path(folder) / "params.txt", values, comments)
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    print("params: wrote params.txt; " + "; ".join(comments[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
