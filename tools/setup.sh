#!/usr/bin/env bash
# Set-up of a fresh machine for tempbridge: Debian packages, then a Python environment in build/venv with the
# packages the project imports. The EDA tools (ngspice with d_cosim, Icarus Verilog, signoff) and the IHP SG13G2 kit
# and the OpenROAD flow scripts with OpenROAD and Yosys are this machine's own installs; their absence stops here
# with a message.
set -euo pipefail
cd "$(dirname "$0")/.."
if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
  apt-get update -qq >/dev/null
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch gcc libc6-dev python3 python3-venv python3-pip >/dev/null
fi
for tool in ngspice iverilog vvp signoff openroad yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: the OpenROAD flow scripts are not under FLOW_HOME" >&2; exit 1; }
PY=python3
"$PY" -c 'import venv' 2>/dev/null || PY=/usr/bin/python3
"$PY" -m venv build/venv
build/venv/bin/pip install -q --upgrade pip >/dev/null
build/venv/bin/pip install -q numpy pytest matplotlib gdstk klayout
touch build/venv/.done
