#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DESIGN = Path("ihp-sg13g2") / "sar_sequencer" / "base"


class BadReport(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path}: missing")
    return path.read_text()


# summary of one corner: its name, then sections
def sections(path, corner):
    lines = read(path).splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise BadReport(f"{path}: not the summary of corner {corner}")
    found = {}
    current = None
    for line in lines[1:]:
        if line.startswith("section "):
            current = line[len("section "):].strip()
            if current in found:
                raise BadReport(f"{path}: section {current} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def section(found, name, path):
    if name not in found:
        raise BadReport(f"{path}: no section {name}")
    return found[name]


def worst_slack(lines, kind, path):
    values = []
    for line in lines:
        match = re.fullmatch(rf"worst slack {kind} ({NUMBER})", line.strip())
        if match:
            values.append(float(match.group(1)))
        elif line.strip():
            raise BadReport(f"{path}: unexpected line in the {kind} slack: {line.strip()}")
    if len(values) != 1:
        raise BadReport(f"{path}: {len(values)} worst {kind} slacks")
    return values[0]


def corner_slacks(path, corner):
    found = sections(path, corner)
    # check_setup prints nothing when every endpoint is constrained and no loop is cut
    complaints = [line for line in section(found, "constraints", path) if line.strip()]
    if complaints:
        raise BadReport(f"{path}: constraints incomplete: {complaints[0].strip()}")
    return (worst_slack(section(found, "setup", path), "max", path),
            worst_slack(section(found, "hold", path), "min", path))


def power_uw(path):
    lines = section(sections(path, "typ"), "power", path)
    if not any("Power (Watts)" in line for line in lines):
        raise BadReport(f"{path}: power report without its header")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise BadReport(f"{path}: {len(totals)} total lines in the power report")
    fields = totals[0].split()
    if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
        raise BadReport(f"{path}: garbled total: {totals[0].strip()}")
    return float(fields[4]) * 1e6


# detailed-route markers, counted in the report and confirmed by the router's own count
def drc_markers(report, route_log):
    markers = 0
    for line in read(report).splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise BadReport(f"{report}: unexpected line: {line.strip()}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(route_log))
    if not counts:
        raise BadReport(f"{route_log}: no final violation count of the detailed router")
    if int(counts[-1]) != markers:
        raise BadReport(f"{report}: {markers} markers, the router counted {counts[-1]}")
    return markers


def antenna_violations(log):
    text = read(log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BadReport(f"{log}: expected one antenna check, found {len(nets)} and {len(pins)}")
    return int(nets[0]) + int(pins[0])


def figures(slow, fast, typ, drc, route_log, sta_log):
    setup_slow, hold_slow = corner_slacks(slow, "slow")
    setup_fast, hold_fast = corner_slacks(fast, "fast")
    return {
        "violations": drc_markers(drc, route_log) + antenna_violations(sta_log),
        "setup_slack_ns": min(setup_slow, setup_fast),
        "hold_slack_ns": min(hold_slow, hold_fast),
        "power_uw": power_uw(typ),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir", nargs="?", help="folder of flow/run.sh")
    for name in ("slow", "fast", "typ", "drc", "route-log", "sta-log"):
        parser.add_argument(f"--{name}")
    args = parser.parse_args(argv)
    paths = {}
    if args.outdir:
        out = Path(args.outdir)
        paths = {
            "slow": out / "sta" / "slow" / "summary.rpt",
            "fast": out / "sta" / "fast" / "summary.rpt",
            "typ": out / "sta" / "typ" / "summary.rpt",
            "drc": out / "reports" / DESIGN / "5_route_drc.rpt",
            "route_log": out / "logs" / DESIGN / "5_2_route.log",
            "sta_log": out / "sta" / "typ" / "sta.log",
        }
    for key in ("slow", "fast", "typ", "drc", "route_log", "sta_log"):
        given = getattr(args, key)
        if given:
            paths[key] = Path(given)
        if key not in paths:
            parser.error(f"no {key} report: give OUTDIR or --{key.replace('_', '-')}")
    try:
        values = figures(**paths)
    except BadReport as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"power_uw = {values['power_uw']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
