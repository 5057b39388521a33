#!/usr/bin/env bash
set -euo pipefail

as_root() {
  if [ "$(id -u)" = 0 ]; then "$@"; else sudo "$@"; fi
}

# debian packages
need_apt=()
for tool in make git; do command -v "$tool" >/dev/null || need_apt+=("$tool"); done
python3 -m pip --version >/dev/null 2>&1 || need_apt+=(python3-pip)
if ((${#need_apt[@]})); then
  as_root apt-get update -q
  as_root apt-get install -y -q "${need_apt[@]}"
fi

# tools of the machine
for tool in ngspice verilator iverilog yosys openroad signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; this project needs it" >&2; exit 1; }
done

# python packages
need_pip=()
python3 -c "import numpy" 2>/dev/null || need_pip+=(numpy)
python3 -c "import pytest" 2>/dev/null || need_pip+=(pytest)
python3 -c "import klayout.db" 2>/dev/null || need_pip+=(klayout)
python3 -c "import matplotlib" 2>/dev/null || need_pip+=(matplotlib)
if ((${#need_pip[@]})); then
  pip_options=(-q --disable-pip-version-check --no-cache-dir --root-user-action=ignore)
  # A Debian python refuses installs into its own tree unless told to go ahead.
  python3 -m pip install "${pip_options[@]}" "${need_pip[@]}" \
    || python3 -m pip install "${pip_options[@]}" --break-system-packages "${need_pip[@]}"
fi
