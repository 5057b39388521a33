#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools (ngspice, Verilator, Icarus,
# yosys, OpenROAD, KLayout, Magic, Netgen, signoff): Debian packages and Python packages.
set -euo pipefail
need_apt=()
for tool in make git; do command -v "$tool" >/dev/null || need_apt+=("$tool"); done
if ((${#need_apt[@]})); then
  if [ "$(id -u)" = 0 ]; then apt-get update -q && apt-get install -y -q "${need_apt[@]}"
  else sudo apt-get update -q && sudo apt-get install -y -q "${need_apt[@]}"; fi
fi
for tool in ngspice verilator iverilog signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; this project needs it" >&2; exit 1; }
done
python3 -m pip install -q --disable-pip-version-check numpy pytest
