#!/usr/bin/env bash
# Prints failures = N and exits 0 when the bench ran; exits non-zero when it could not run.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# build; Icarus's notes on always_comb sensitivity in the RTL are expected
cd "$root" || exit 2
if ! iverilog -g2012 -s tb_logic -o "$work/tb_logic" rtl/sar_table.sv rtl/sar_sequencer.sv \
    model/sar_model.sv tests/logic/tb_logic.sv 2> "$work/build.log"; then
  grep -v 'sorry: constant selects in always_\* processes' "$work/build.log" >&2
  exit 2
fi

# run
vvp -n "$work/tb_logic" +params=tests/cases/model_params_ideal.txt > "$work/run.log" 2>&1
status=$?
grep -v '^failures = ' "$work/run.log"
result=$(grep -E '^failures = [0-9]+$' "$work/run.log")
if [ "$status" -ne 0 ] || [ -z "$result" ] || [ "$(grep -c '^failures = ' "$work/run.log")" -ne 1 ]; then
  echo "tests/logic/run.sh: the logic bench did not finish (exit $status)" >&2
  exit 1
fi
echo "$result"
