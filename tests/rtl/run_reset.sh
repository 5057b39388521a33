#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=${1:-$root/build/flow/results/ihp-sg13g2/sar_sequencer/base/6_final.v}
vcd=${2:-}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if [ ! -s "$netlist" ]; then
  echo "run_reset.sh: no netlist at $netlist" >&2
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
# the cell models' specify blocks draw a page of "sorry" notes from Icarus, so its log is shown
# only when the build fails
if ! iverilog -g2012 -s tb_reset -o "$work/tb_reset" "$root/tests/rtl/tb_reset.sv" "$netlist" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/build.log"; then
  grep -v 'sorry: ifnone' "$work/build.log" >&2
  exit 1
fi
(cd "$work" && vvp -n tb_reset ${vcd:+"+vcd=$(realpath -m "$vcd")"}) > "$work/log"
cat "$work/log"

# exactly one figure, or the run did not reach its check
test "$(grep -c '^reset_unknowns = [0-9][0-9]*$' "$work/log")" = 1
