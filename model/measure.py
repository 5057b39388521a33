#!/usr/bin/env python3
"""Figures of the model bench's records: code-density DNL and INL, SNDR, and the vref charge ratio."""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from slice_record import BadInput  # noqa: E402
from sndr import sndr_db  # noqa: E402

CODES = 128
MIN_HITS = 64
RAMP_UNIFORMITY = 1e-3
# the transistor sine bench's tone: 31 cycles in 64 conversions
KNOWN_CYCLES = 31
KNOWN_LENGTH = 64


class MeasureError(Exception):
    pass


def numbers(path, fields):
    """Rows of a whitespace table with the given number of fields; # starts a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != fields:
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {fields}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def code_of(value, where):
    if value != int(value) or not 0 <= value < CODES:
        raise MeasureError(f"{where}: {value} is not a code of 0..{CODES - 1}")
    return int(value)


# code density

def read_ramp(path):
    rows = numbers(path, 2)
    levels = [level for level, _ in rows]
    codes = [code_of(code, f"{path}:{index + 1}") for index, (_, code) in enumerate(rows)]
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    if not steps or min(steps) <= 0:
        raise MeasureError(f"{path}: the input does not rise at every conversion")
    mean = sum(steps) / len(steps)
    if max(abs(step - mean) for step in steps) > RAMP_UNIFORMITY * mean:
        raise MeasureError(f"{path}: the input's steps vary by more than {RAMP_UNIFORMITY:.0e} of their mean")
    return codes


def linearity(codes):
    """DNL and endpoint-fit INL (LSB) of codes 1..126 from a uniform ramp's code density."""
    hits = [0] * CODES
    for code in codes:
        hits[code] += 1
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise MeasureError("the ramp does not reach both end codes, so it does not span full scale")
    inner = hits[1:CODES - 1]
    width = sum(inner) / len(inner)
    if width < MIN_HITS:
        raise MeasureError(f"{width:.1f} hits a code on average, fewer than {MIN_HITS}")
    dnl = [count / width - 1 for count in inner]
    inl = []
    total = 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return dnl, inl


def worst(values):
    return max(abs(value) for value in values)


# SNDR

def read_codes(path):
    return [code_of(value, f"{path}:{index + 1}") for index, (value,) in enumerate(numbers(path, 1))]


def tone_bin(length):
    """The sine bench's tone scaled to the record: the odd bin at or just above 31/64 of it."""
    if length % KNOWN_LENGTH:
        raise MeasureError(f"a record of {length} codes is not a multiple of {KNOWN_LENGTH}")
    scaled = length * KNOWN_CYCLES // KNOWN_LENGTH
    return scaled if scaled % 2 else scaled + 1


def record_sndr(codes, cycles=None):
    try:
        return sndr_db(codes, cycles or tone_bin(len(codes)))[0]
    except BadInput as error:
        raise MeasureError(str(error)) from None


# charge

def read_charges(path):
    """{code: (pre-charge-free, conventional)} vref charge of each code, each code once."""
    table = {}
    for index, (code, charge_free, conventional) in enumerate(numbers(path, 3)):
        code = code_of(code, f"{path}:{index + 1}")
        if code in table:
            raise MeasureError(f"{path}: code {code} appears twice")
        table[code] = (charge_free, conventional)
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise MeasureError(f"{path}: codes {missing[:8]} are missing")
    return table


def mean_charges(table):
    """Mean vref charge per conversion over all codes (C), pre-charge-free and conventional."""
    charge_free = sum(pair[0] for pair in table.values()) / len(table)
    conventional = sum(pair[1] for pair in table.values()) / len(table)
    return charge_free, conventional


def charge_ratio(table):
    """Mean vref charge per conversion over all codes, pre-charge-free over conventional."""
    charge_free, conventional = mean_charges(table)
    if not charge_free > 0 or not conventional > 0:
        raise MeasureError(f"mean charges {charge_free:.4g} and {conventional:.4g} C are not both positive")
    return charge_free / conventional


def energy_curve(table, vref):
    """(code, pre-charge-free J, conventional J) for every code: the reference energy per conversion."""
    return [(code, table[code][0] * vref, table[code][1] * vref) for code in sorted(table)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=("density", "sndr", "charge"))
    parser.add_argument("path")
    parser.add_argument("--name", help="name of the printed figure (sndr)")
    parser.add_argument("--bin", type=int, help="tone cycles in the record (sndr; default from its length)")
    args = parser.parse_args(argv)
    try:
        if args.kind == "density":
            dnl, inl = linearity(read_ramp(args.path))
            print(f"dnl_lsb = {worst(dnl):.4f}")
            print(f"inl_lsb = {worst(inl):.4f}")
        elif args.kind == "sndr":
            print(f"{args.name or 'sndr_db'} = {record_sndr(read_codes(args.path), args.bin):.4f}")
        else:
            table = read_charges(args.path)
            print(f"charge_ratio = {charge_ratio(table):.4f}")
            charge_free, conventional = mean_charges(table)
            print(f"q_pcf_pc = {charge_free * 1e12:.4f}")
            print(f"q_conv_pc = {conventional * 1e12:.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
