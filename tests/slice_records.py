"""Synthetic whole-slice records with known answers, for the tests of the benches' scripts."""
import math

VDD = 1.2
STEP = 20e-12
PERIOD = 12.5e-9
RELEASE = 5.2e-9
G_IN = 0.93  # input attenuation at the top plate
COLUMNS = (["time", "vin", "clk_s", "rst_n", "valid"] + [f"code{i}" for i in range(7)]
           + ["res_a", "res_b", "clkc", "outcome"])
FIRINGS = [1.0417e-9, 3.125e-9, 5.2083e-9, 7.2917e-9]  # after the sampling edge
DECIDED = 0.5e-9  # firing to outcome line
HALF_BIT = 1.0417e-9


def ideal(vin):
    return min(127, max(0, math.floor((vin + 1) * 64)))


def record(levels, codes=None, gain_unit=None, gain_unit_neg=None, drop=(), drift=(), tail=()):
    """A synthetic run: one sampling edge a level (first at 12.5 ns), strobe 10.4 ns later.

    drift holds (conversion, firing, column, volts): that DAC's residue steps by volts 0.2 ns after
    that firing, before its outcome line rises, and steps back when the DAC moves. tail holds
    (conversion, firing, column, volts): the residue ramps linearly by volts over the 0.5 ns before
    that firing and steps back after it."""
    codes = list(codes) if codes is not None else [ideal(vin) for vin in levels]
    gain_unit = G_IN / 64 if gain_unit is None else gain_unit
    gain_unit_neg = gain_unit if gain_unit_neg is None else gain_unit_neg
    end = PERIOD * (len(levels) + 1) + 1e-9
    count = int(end / STEP) + 1
    rows = []
    for index in range(count):
        t = index * STEP
        slot = int(t // PERIOD) - 1  # conversion whose sampling edge is the latest before t
        phase = t - PERIOD * (slot + 1)
        vin = levels[max(0, min(len(levels) - 1, slot + 1 if phase >= 0.5e-9 else slot))]  # level j from 0.5 ns after edge j-1
        clk = VDD if (t % PERIOD) < PERIOD / 2 and t >= PERIOD else 0.0
        rst = VDD if t >= RELEASE else 0.0
        valid, bits = 0.0, [0.0] * 7
        if 0 <= slot < len(levels) and 10.4e-9 <= phase < 12.4e-9 and slot not in drop:
            valid = VDD
            bits = [VDD if codes[slot] >> bit & 1 else 0.0 for bit in range(7)]
        res = 0.0
        if 0 <= slot < len(levels):
            sampled = levels[slot]
            res = G_IN * sampled
            if phase >= 2.0e-9:
                res += (gain_unit * -48) if sampled > 0 else (gain_unit_neg * 16)
        res_b = G_IN * levels[slot] if 0 <= slot < len(levels) else 0.0
        clkc = outcome = 0.0
        if 0 <= slot < len(levels):
            for firing in FIRINGS:
                if firing <= phase < firing + HALF_BIT:
                    clkc = VDD
                    outcome = VDD if phase >= firing + DECIDED else 0.0
        for conversion, firing, column, volts in drift:
            start = FIRINGS[firing] + 0.2e-9
            if slot == conversion and start <= phase < FIRINGS[firing] + DECIDED + 0.1e-9:
                if column == "res_a":
                    res += volts
                else:
                    res_b += volts
        for conversion, firing, column, volts in tail:
            start = FIRINGS[firing] - 0.5e-9
            if slot == conversion and start <= phase < FIRINGS[firing]:
                ramp = volts * (phase - start) / 0.5e-9
                if column == "res_a":
                    res += ramp
                else:
                    res_b += ramp
        rows.append([t, vin, clk, rst, valid, *bits, res, res_b, clkc, outcome])
    return rows


def write(rows, path, columns=COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row[:len(columns)]) + "\n")


