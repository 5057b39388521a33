#!/usr/bin/env python3
"""Write the figure tables of doc/datasheet.rst from one `signoff run` of the slice.

The tables between the markers `.. figures begin` and `.. figures end` are replaced. Row figures
come from the run's spec/values.csv (worst over the mismatch seeds at each corner); figures that
no row judges come from the `name = number` lines of each bench's log at the nominal run.

    python3 doc/datasheet_figures.py build/signoff "CI run of commit abc1234"

The folder holds one sign-off output folder a configuration (rovlane_sar, dac_array).
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CONFIGURATIONS = {"rovlane_sar": ("signoff/rovlane_sar.limits.toml", "signoff/rovlane_sar.toml"),
                  "dac_array": ("signoff/dac_array.toml",)}
BEGIN, END = ".. figures begin", ".. figures end"
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.eE+-]*)(\s|$)")

# figures that no row judges: (bench, figure, label, unit, source)
EXTRA = (
    ("sine", "p_cmp_mw", "power of the comparators", "mW", "extracted array"),
    ("sine", "p_drv_mw", "power of vdda_drv: the drivers and the boost cell", "mW", "extracted array"),
    ("sine", "p_clk_mw", "power of phase_gen and the bootstraps", "mW", "extracted array"),
    ("sine", "p_ref_mw", "power delivered by vref", "mW", "extracted array"),
    ("sine", "p_vcm_mw", "power delivered by vcm", "mW", "extracted array"),
    ("function", "fullscale_pos_vppd", "full scale, positive side", "Vppd", "extracted array"),
    ("function", "fullscale_neg_vppd", "full scale, negative side", "Vppd", "extracted array"),
    ("comparator", "energy_pj", "comparator energy a firing", "pJ", "schematic"),
    ("comparator", "cin_idle_ff", "comparator idle input capacitance, one top plate", "fF",
     "schematic"),
    ("model", "q_pcf_pc", "mean vref charge a conversion, pre-charge-free", "pC", "model"),
    ("model", "q_conv_pc", "mean vref charge a conversion, conventional", "pC", "model"),
    ("model", "sndr_4096_db", "SNDR, 4096-point record", "dB", "model"),
)

# what each bench simulates, for the source column
SOURCES = {"function": "extracted array", "sine": "extracted array", "offset": "schematic",
           "comparator": "schematic", "capture": "schematic", "driver": "schematic",
           "track": "schematic", "model": "model", "logic": "RTL, routed netlist",
           "flow": "routed design", "top_plate": "extracted"}


class RunError(Exception):
    pass


def limits(configuration="rovlane_sar"):
    """Row name -> (about, 'max'/'min', limit or None, unit, corners, stretch)."""
    rows = {}
    for name in CONFIGURATIONS[configuration]:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            bound = ("max", spec["max"]) if "max" in spec else ("min", spec["min"]) \
                if "min" in spec else (None, None)
            rows[spec["name"]] = (spec.get("about", ""), bound[0], bound[1], spec.get("unit", ""),
                                  tuple(spec.get("corners", CORNERS)), spec.get("stretch", False),
                                  spec.get("figure", "").split(".")[0])
    return rows


def row_values(run, configuration="rovlane_sar"):
    """Row name -> corner -> (worst value, netlist), worst by the row's own bound."""
    path = Path(run, "values.csv")
    if not path.is_file():
        path = Path(run, "spec", "values.csv")
    if not path.is_file():
        raise RunError("no values.csv in %s" % run)
    bounds = limits(configuration)
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                name, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise RunError("unreadable line in %s: %s" % (path, record))
            corner = where.split()[0]
            if name not in bounds or corner not in CORNERS:
                raise RunError("row %s at %s is not in the configuration" % (name, where))
            sense = bounds[name][1]
            held = found.setdefault(name, {}).get(corner)
            worse = held is None or (value < held[0] if sense == "min" else value > held[0])
            if worse:
                found[name][corner] = (value, record.get("netlist", ""))
    return found


def printed(run, bench, corner):
    """`name = number` lines of one bench's nominal run at one corner."""
    folder = Path(run, "spec", bench, corner)
    values = {}
    for log in (folder / "run.log", folder / "post.log", folder / "command.log"):
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def fmt(value):
    if value is None:
        return "--"
    if abs(value) >= 100:
        return "%.0f" % value
    if abs(value) >= 10:
        return "%.1f" % value
    return "%.3g" % value


def table(header, lines):
    widths = [max(len(str(c)) for c in col) for col in zip(header, *lines)]
    rule = " ".join("=" * w for w in widths)
    out = [rule, " ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    out += [" ".join(str(c).ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def source_of(netlists):
    kinds = {n for n in netlists if n}
    return ", ".join(sorted(kinds)) if kinds else "--"


def render(runs, run_name):
    out = ["Generated by doc/datasheet_figures.py from the %s." % run_name,
           "Each value is the worst over the mismatch seeds at that corner where the row has seeds.",
           "Blocks are schematic wherever the source says extracted array.", ""]
    header = ("row", "tt", "ss_cold", "ss_hot", "ff_hot", "limit", "unit", "source")
    lines = []
    for configuration in CONFIGURATIONS:
        values = row_values(Path(runs, configuration), configuration)
        for name, (about, sense, limit, unit, corners, stretch, bench) in limits(configuration).items():
            got = values.get(name, {})
            cells = [fmt(got[c][0]) if c in got else "--" for c in CORNERS]
            bound = "--" if sense is None else ("<= " if sense == "max" else ">= ") + fmt(limit)
            if stretch and sense is not None:
                bound += " (stretch)"
            lines.append((name, *cells, bound, unit or "--",
                          SOURCES.get(bench) or source_of(n for _, n in got.values())))
    out += table(header, lines)
    run = Path(runs, "rovlane_sar")
    out += ["", "Figures that no row judges, from the nominal run at each corner:", ""]
    lines = []
    for bench, figure, label, unit, source in EXTRA:
        cells = [fmt(printed(run, bench, c).get(figure)) for c in CORNERS]
        if all(cell == "--" for cell in cells):
            continue
        lines.append((label, *cells, unit, source))
    out += table(("figure", "tt", "ss_cold", "ss_hot", "ff_hot", "unit", "source"), lines)
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run, run_name = argv[1], argv[2]
    sheet = ROOT / "doc" / "datasheet.rst"
    text = sheet.read_text().splitlines()
    try:
        start, stop = text.index(BEGIN), text.index(END)
    except ValueError:
        raise RunError("doc/datasheet.rst has no figure markers")
    body = render(run, run_name)
    sheet.write_text("\n".join(text[:start + 1] + [""] + body + [""] + text[stop:]) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RunError as error:
        sys.exit("datasheet_figures: %s" % error)
