#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

config=signoff/rovlane_sar.toml
passives=benches/crossings.toml
cases=tests/cases/crossings
benches="comparator offset driver track capture"

# crossing, configuration, where
# The first crossing is the locked corner ss_cold itself. The passives' corners are typical
# transistors with cap bcs or wcs, which only a corner of a configuration can set.
crossings="slow_cold_low|$config|--corner ss_cold
fast_hot_low|$config|--corner ff_hot --at vdd=1.08
slow_cold_high|$config|--corner ss_cold --at vdd=1.32
typical_cap_best|$passives|--corner tt_cap_bcs
typical_cap_worst|$passives|--corner tt_cap_wcs"

# samples of the mismatch benches
offset_samples=10

judge() {
  python3 - "$@" <<'PYTHON'
import glob
import hashlib
import math
import re
import sys
import tomllib

# the plan's budgets that no row of the configuration holds
BUDGETS = {
    "comparator": [("t_1mv_ns", "max", 0.7, "loop budget, comparator resolves 1 mV")],
    "driver": [("t_loop_s_ns", "max", 1.0, "loop budget, drivers and DAC settle")],
    "track": [("tau_track_ns", "max", 0.6, "tracking budget"),
              ("vgs_max_v", "max", 1.32, "device voltage budget")],
    "capture": [("outcome_errors", "max", 0, "outcome lines as the decisions")],
}

# printed beside the judged figures
SHOWN = {
    "comparator": ["energy_pj"],
    "driver": ["t_loop_ns", "shoot_ref_ua"],
    "track": ["settle_ns", "boost_v"],
    "capture": ["t_late_ps"],
}


def rows(config_paths):
    """Every [[spec]] row of the configurations that holds at every corner, by bench."""
    tables = []
    for path in config_paths:
        with open(path, "rb") as handle:
            tables.append(tomllib.load(handle))
    every = {corner["name"] for table in tables for corner in table.get("corner", [])}
    if len(every) < 4:
        raise SystemExit(f"crossings: {len(every)} corners read from {', '.join(config_paths)}")
    found = {}
    for table in tables:
        for row in table.get("spec", []):
            if row.get("stretch") or "." not in row.get("figure", ""):
                continue
            if not every <= set(row.get("corners", every)):
                continue
            bench, figure = row["figure"].split(".", 1)
            for sense in ("max", "min"):
                if sense in row:
                    found.setdefault(bench, []).append((figure, sense, float(row[sense]), f"row {row['name']}"))
    return found


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def figures(base, bench):
    """Every "name = value" that each run of the bench printed (deck and post script), by run."""
    runs = []
    for run in sorted(glob.glob(f"{base}/spec/{bench}/*/")):
        found = {}
        for log in ("run.log", "post.log"):
            for line in read(run + log).splitlines():
                match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
                if not match:
                    continue
                try:
                    value = number(match.group(2))
                except ValueError:
                    value = None
                found.setdefault(match.group(1), []).append(value)
        runs.append(found)
    return runs


def verdict(bench, base, samples, limits):
    """One line's figures and MET, MISSED or FAIL (crashed, missing or garbled)."""
    log, rc = read(base + ".log"), status(base + ".rc")
    runs = figures(base, bench)
    parts, failed, missed = [], [], set()
    signoff_missed = set(re.findall(r"^row (\w+), missed", log, re.M))
    if rc is None:
        failed.append("no exit status")
    elif rc != 0 and not signoff_missed:
        failed.append(f"signoff exit {rc}")
    if re.search(r"^(SIGNOFF ERROR|error|Error)|: error", log, re.M):
        failed.append("signoff printed an error")
    if not runs:
        failed.append("no run folder")
    elif len(runs) != max(samples, 1):
        failed.append(f"{len(runs)} runs, not {max(samples, 1)}")
    for name, sense, limit, source in limits.get(bench, []):
        values = [value for run in runs for value in run.get(name, [])]
        if not runs or any(not run.get(name) for run in runs) or None in values:
            failed.append(f"{name} missing or garbled")
            continue
        worst = max(values) if sense == "max" else min(values)
        good = worst <= limit if sense == "max" else worst >= limit
        if not good:
            missed.add(source)
        sign = "<=" if sense == "max" else ">="
        parts.append(f"{name}={worst:.4g} ({sign}{limit:g} {source}) {'met' if good else 'MISSED'}")
    disagree = {row for row in signoff_missed if f"row {row}" not in missed}
    if disagree:
        failed.append(f"signoff misses row {', '.join(sorted(disagree))} and the figures here meet it")
    for name in SHOWN.get(bench, []):
        values = [value for run in runs for value in run.get(name, []) if value is not None]
        if values:
            low, high = min(values), max(values)
            parts.append(f"{name}={high:.4g}" if low == high else f"{name}={low:.4g}..{high:.4g}")
    if failed:
        return "FAIL", "; ".join(failed + parts)
    return ("MISSED" if missed else "MET"), "; ".join(parts)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        return ""


def status(path):
    try:
        return int(read(path).strip())
    except ValueError:
        return None


def limits_from(configs):
    limits = rows(configs)
    for bench, entries in BUDGETS.items():
        limits.setdefault(bench, []).extend(entries)
    return limits


def main(argv):
    mode = argv[1]
    if mode == "runs":
        folder, samples_offset = argv[2], int(argv[3])
        configs = ["signoff/rovlane_sar.toml", "signoff/rovlane_sar.limits.toml"]
        limits = limits_from(configs)
        bad, versions = 0, []
        for job in argv[4:]:
            bench, crossing = job.split(".", 1)
            samples = samples_offset if bench == "offset" else 0
            result, text = verdict(bench, f"{folder}/{job}", samples, limits)
            bad += result != "MET"
            print(f"{crossing:18} {bench:11} {result:7} {text}")

            # which cells and deck each job simulated, since the cells may change between jobs
            run = sorted(glob.glob(f"{folder}/{job}/spec/{bench}/*/"))
            cells = re.findall(r"^\.subckt\s+(\S+).*?^\.ends", read(run[0] + "cells.spice") if run else "",
                               re.M | re.S | re.I)
            blocks = re.findall(r"^\.subckt.*?^\.ends", read(run[0] + "cells.spice") if run else "",
                                re.M | re.S | re.I)
            digest = lambda text: hashlib.sha256(text.encode()).hexdigest()[:8]
            body = re.sub(r"(?m)^(\.lib|\.temp|\.option|\.param (vdd|vref|vcm|rref|rcm|rsrc|signoff_spare)).*\n", "",
                          read(run[0] + "run.sp").split("\n", 1)[-1]) if run else ""
            deck = digest(body) if run else "none"
            listed = " ".join(f"{name} {digest(block)}" for name, block in zip(cells, blocks))
            versions.append(f"{job}: deck {deck}, {listed or 'no cells'}")
        with open(f"{folder}/versions.txt", "w") as handle:
            handle.write("\n".join(versions) + "\n")
        return 1 if bad else 0

    # self-test: each case names its bench, samples and the verdict it must get
    cases = argv[2]
    limits = limits_from(["signoff/rovlane_sar.toml", "signoff/rovlane_sar.limits.toml"])
    read_rows = {(bench, figure, sense, limit) for bench, entries in limits.items()
                 for figure, sense, limit, _ in entries}
    assumed = {("offset", "max_pair_mv", "max", 7.8), ("comparator", "kick_mv", "max", 1.8),
               ("capture", "cand_margin_ps", "min", 0.0), ("capture", "cand_hold_ps", "min", 0.0)}
    if not assumed <= read_rows:
        print(f"self-test: the rows read lack {sorted(assumed - read_rows)}, which the cases assume")
        return 1
    if not any(bench in ("function", "sine") for bench, *_ in read_rows):
        print("self-test: no whole-slice row was read, so the rows were not read at all")
        return 1
    wrong, count = 0, 0
    for line in read(f"{cases}/expected.txt").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, bench, samples, want = line.split()
        result, text = verdict(bench, f"{cases}/{name}", int(samples), limits)
        count += 1
        if result != want:
            wrong += 1
            print(f"self-test: {name} gave {result}, expected {want}: {text}")
    if count < 10:
        print(f"self-test: only {count} cases read from {cases}/expected.txt")
        return 1
    print(f"self-test: {count - wrong} of {count} cases right")
    return 1 if wrong else 0


sys.exit(main(sys.argv))
PYTHON
}

# --self-test judges the known-answer logs; --judge FOLDER judges the logs of an earlier run again
if [ "${1:-}" = "--self-test" ]; then
  judge self "$cases"
  exit $?
fi
if [ "${1:-}" = "--judge" ]; then
  out=${2:?folder of an earlier run}
  mapfile -t jobs < <(cd "$out" && ls *.log | sed 's/\.log$//' | sort -t. -k2,2 -s)
  judge runs "$out" "$offset_samples" "${jobs[@]}"
  exit $?
fi

out=${1:-build/crossings}
mkdir -p "$out"
rm -f "$out"/*.log "$out"/*.rc "$out"/jobs.* "$out"/state.* "$out"/summary.txt "$out"/versions.txt

# state of the blocks before and after, since the cells may change during a run
state() {
  date -u +"%Y-%m-%d %H:%M:%S UTC"
  sha256sum cells/*.sp benches/{comparator,offset,driver,track,capture}.sp benches/*.py "$passives" | cut -c1-16,65-
}
state > "$out/state.before"

jobs=()
while IFS='|' read -r crossing cfg where; do
  for bench in $benches; do
    samples=""
    [ "$bench" = offset ] && samples="--samples $offset_samples"
    echo "$bench.$crossing|$cfg|$bench $where $samples" >> "$out/jobs.$$"
    jobs+=("$bench.$crossing")
  done
done <<< "$crossings"

# one ngspice thread a run, two runs at once
export out
xargs -P 2 -d '\n' -n 1 bash -c '
  IFS="|" read -r job cfg args <<< "$0"
  rm -f "$out/$job.rc"
  signoff sim "$cfg" $args -j 1 --out "$out/$job" > "$out/$job.log" 2>&1
  echo $? > "$out/$job.rc"
' < "$out/jobs.$$"
rm -f "$out/jobs.$$"

state > "$out/state.after"
echo "crossings in $out, from $(head -1 "$out/state.before") to $(head -1 "$out/state.after")"
if ! diff -q <(tail -n +2 "$out/state.before") <(tail -n +2 "$out/state.after") > /dev/null; then
  echo "warning: cells or benches changed during the runs:"
  diff <(tail -n +2 "$out/state.before") <(tail -n +2 "$out/state.after") | grep '^[<>]'
fi
judge runs "$out" "$offset_samples" "${jobs[@]}" | tee "$out/summary.txt"
exit "${PIPESTATUS[0]}"
