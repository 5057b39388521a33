#!/usr/bin/env python3
"""The datasheet's plots from one model bench run (its folder holds ramp.txt, sine4096.txt,
charge.txt and params.txt).

    python3 doc/plots.py build/signoff/rovlane_sar/spec/model/tt doc/plots
"""
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402


def parameter(folder, name):
    for line in Path(folder, "params.txt").read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise measure.MeasureError(f"{folder}/params.txt has no {name}")


def linearity(folder, target, label):
    dnl, inl = measure.linearity(measure.read_ramp(Path(folder, "ramp.txt")))
    codes = numpy.arange(1, 127)
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    axes[0].step(codes, dnl, where="mid", color="tab:blue")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, color="tab:red")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"code density, model, {label}: |DNL| {measure.worst(dnl):.2f}, "
                      f"|INL| {measure.worst(inl):.2f} LSB", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def spectrum(folder, target, label):
    codes = numpy.asarray(measure.read_codes(Path(folder, "sine4096.txt")), dtype=float)
    tone = measure.tone_bin(len(codes))
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power /= power[tone]
    frequency = numpy.arange(len(power)) * 80.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(frequency[1:], 10 * numpy.log10(numpy.maximum(power[1:], 1e-14)), lw=0.6)
    axis.set_xlabel("frequency (MHz) at 80 MS/s")
    axis.set_ylabel("dB below the tone")
    axis.set_title(f"{len(codes)}-point spectrum, model, {label}: SNDR "
                   f"{measure.record_sndr(list(codes.astype(int))):.2f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def energy(folder, target, label):
    vref = parameter(folder, "vref")
    curve = measure.energy_curve(measure.read_charges(Path(folder, "charge.txt")), vref)
    codes = [code for code, _, _ in curve]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(codes, [free * 1e12 for _, free, _ in curve], label="pre-charge-free")
    axis.plot(codes, [conventional * 1e12 for _, _, conventional in curve], label="conventional")
    axis.set_xlabel("code")
    axis.set_ylabel("vref energy a conversion (pJ)")
    axis.set_title(f"reference energy against code, model, {label}: ratio "
                   f"{measure.charge_ratio(measure.read_charges(Path(folder, 'charge.txt'))):.3f}",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    label = folder.name.replace("_", " ")
    linearity(folder, out / "linearity.png", label)
    spectrum(folder, out / "spectrum.png", label)
    energy(folder, out / "energy.png", label)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")
