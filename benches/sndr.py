#!/usr/bin/env python3
"""SNDR of the sine bench's run from its last 64 coherent codes.

The codes' spectrum is taken without a window, because the tone is coherent. The signal is the
power in the tone's bin, and noise and distortion are the power in every other bin but DC, counted
once as in a one-sided spectrum. A conversion without a valid strobe, or a largest bin that is not
the tone's, fails the run.
"""
import argparse
import math
import os
import sys

import numpy

from slice_record import BadInput, conversions, read_columns

COLUMNS = ["time", "vin", "clk_s", "rst_n", "valid"] + [f"code{i}" for i in range(7)]


def sndr_db(codes, tone_bin):
    """SNDR (dB) of a coherent record whose tone sits in tone_bin."""
    samples = numpy.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < tone_bin < count / 2:
        raise BadInput(f"{count} samples cannot hold a tone in bin {tone_bin}")
    spectrum = numpy.abs(numpy.fft.rfft(samples)) ** 2
    weights = numpy.full(len(spectrum), 2.0)
    weights[0] = 1.0
    if count % 2 == 0:
        weights[-1] = 1.0
    power = spectrum * weights
    if int(numpy.argmax(power[1:])) + 1 != tone_bin:
        raise BadInput(f"the largest bin is {int(numpy.argmax(power[1:])) + 1}, not the tone's bin {tone_bin}")
    signal = power[tone_bin]
    noise = power[1:].sum() - signal
    if noise <= 0:
        return math.inf, math.sqrt(signal * 2) / count
    return 10 * math.log10(signal / noise), math.sqrt(signal * 2) / count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", help="the run's sine.dat (default: $SIGNOFF_DIR/sine.dat)")
    parser.add_argument("--points", type=int, default=64, help="conversions in the record")
    parser.add_argument("--bin", type=int, default=31, help="tone cycles in the record")
    args = parser.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.dat")
    try:
        found = conversions(read_columns(path, COLUMNS))
        if len(found) < args.points:
            raise BadInput(f"only {len(found)} conversions in the record, {args.points} needed")
        record = found[-args.points:]
        missing = [number for number, (_, _, code) in enumerate(record) if code is None]
        if missing:
            raise BadInput(f"conversions {missing[:8]} of the last {args.points} have no valid strobe")
        sndr, tone = sndr_db([code for _, _, code in record], args.bin)
    except BadInput as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.4f}")
    print(f"enob_bits = {(sndr - 1.76) / 6.02:.4f}")
    print(f"tone_lsb = {tone:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
