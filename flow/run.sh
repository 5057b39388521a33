#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PROJECT_ROOT=$root

# fresh run folders; an empty HOME is enough
rm -rf "$out"/logs "$out"/objects "$out"/reports "$out"/results "$out"/sta
mkdir -p "$out"/sta
export HOME=${HOME:-$out}
start=$(date +%s)

# synthesis to routed design
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
    finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  echo "flow/run.sh: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi
results=$out/results/ihp-sg13g2/sar_sequencer/base

# activity of the routed netlist at 80 MS/s
"$root/tests/rtl/run_reset.sh" "$results/6_final.v" "$out/sta/activity.vcd" > "$out/sta/reset.log"

# timing per corner, power at typical
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow typ fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    typ)  lib=$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  mkdir -p "$out/sta/$corner"
  if ! STA_CORNER=$corner STA_LIBERTY=$lib STA_RESULTS=$results STA_OUT=$out/sta/$corner \
      STA_SDC=$root/flow/sar_sequencer.sdc STA_VCD=$out/sta/activity.vcd \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
      > "$out/sta/$corner/sta.log" 2>&1; then
    tail -20 "$out/sta/$corner/sta.log" >&2
    echo "flow/run.sh: timing at $corner failed" >&2
    exit 1
  fi
done

echo "flow/run.sh: $(( $(date +%s) - start )) s, reports in $out" >&2
