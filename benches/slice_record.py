"""Reads a whole-slice run's record: its sampling edges, valid strobes and codes.

A record is a wrdata table written with wr_singlescale and wr_vecnames, a header line and then one
row a time point with the time first. Each valid strobe belongs to the latest sampling edge (rising
edge of clk_s after reset release) before it, and its code is read at the strobe's middle. Digital
levels are judged at half the clock's high level.
"""
import math

FULL_SCALE_VPPD = 2.0
LSB_V = FULL_SCALE_VPPD / 128


class BadInput(Exception):
    pass


def read_columns(path, columns):
    """The data file as a dict of column name to list of floats, with the expected column names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BadInput(f"{path} has no data")
    header, rows = lines[0], lines[1:]
    if len(header) != len(columns):
        raise BadInput(f"{path}: header has {len(header)} columns, expected {len(columns)}")
    data = {name: [] for name in columns}
    for number, row in enumerate(rows, 2):
        if len(row) != len(columns):
            raise BadInput(f"{path}: line {number} has {len(row)} columns, expected {len(columns)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadInput(f"{path}: line {number} is not numeric: {' '.join(row)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path}: line {number} holds a non-finite value")
        for name, value in zip(columns, values):
            data[name].append(value)
    times = data["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadInput(f"{path}: time does not increase")
    return data


def crossings(times, values, level, rising=True):
    """Times at which values cross level upward (or downward), linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """values at time when, linearly interpolated, inside the record only."""
    if not times[0] <= when <= times[-1]:
        raise BadInput(f"time {when:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def ideal_code(vin):
    """The ideal 7-bit offset-binary code of a differential input, 2 Vppd full scale."""
    return min(127, max(0, math.floor((vin + FULL_SCALE_VPPD / 2) / LSB_V)))


def conversions(data):
    """For each sampling edge after reset release: (edge time, input, code or None)."""
    times = data["time"]
    threshold = max(data["clk_s"]) / 2
    if threshold <= 0:
        raise BadInput("clk_s never rises")
    released = crossings(times, data["rst_n"], threshold)
    if not released:
        raise BadInput("rst_n is never released")
    edges = [edge for edge in crossings(times, data["clk_s"], threshold) if edge > released[0]]
    if len(edges) < 2:
        raise BadInput("fewer than two sampling edges after reset release")

    # a conversion counts only if the record reaches the next sampling edge
    period = edges[1] - edges[0]
    edges = [edge for edge in edges if edge + period <= times[-1]]
    rises = crossings(times, data["valid"], threshold)
    falls = crossings(times, data["valid"], threshold, rising=False)
    result = []
    for number, edge in enumerate(edges):
        following = edges[number + 1] if number + 1 < len(edges) else times[-1]
        code = None
        for rise in rises:
            if edge < rise <= following:
                fall = next((fall for fall in falls if fall > rise), None)
                if fall is None:
                    continue  # a strobe cut by the end of the record is no strobe
                middle = (rise + fall) / 2
                bits = [value_at(times, data[f"code{bit}"], middle) > threshold for bit in range(7)]
                code = sum(1 << bit for bit, high in enumerate(bits) if high)
        result.append((edge, value_at(times, data["vin"], edge), code))
    return result
