#!/usr/bin/env bash
# model bench: block parameters at this corner and seed, then the model, then its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?the model bench runs under signoff}
cd "$root"

python3 model/params.py
test -s "$work/params.txt"

iverilog -g2012 -s tb_model -o "$work/tb_model" rtl/sar_table.sv model/sar_model.sv model/tb_model.sv
vvp -n "$work/tb_model" +params="$work/params.txt" +out="$work" > "$work/model.log"
grep -q '^tb_model: .* strobes' "$work/model.log"

python3 model/measure.py density "$work/ramp.txt"
python3 model/measure.py sndr "$work/sine64.txt"
python3 model/measure.py sndr "$work/sine4096.txt" --name sndr_4096_db
python3 model/measure.py charge "$work/charge.txt"
