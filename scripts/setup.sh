#!/usr/bin/env bash
# Set-up on a fresh machine: the Debian packages the project uses, then the Python venv.
# ngspice (with the kit's OSDI models), signoff, the stock OpenROAD flow under $FLOW_HOME (with
# openroad, yosys and klayout) and the kit under $PDK_ROOT come with the machine; their
# absence is an error, not a skip.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
for pkg in make time; do
  dpkg -s "$pkg" >/dev/null 2>&1 || need_apt+=("$pkg")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
  $SUDO apt-get update -qq
  $SUDO apt-get install -y -qq --no-install-recommends "${need_apt[@]}"
fi
for tool in ngspice signoff iverilog vvp yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT is not set}"
: "${FLOW_HOME:?setup: FLOW_HOME is not set (the stock OpenROAD flow)}"
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || { echo "setup: no ihp-sg13g2 platform under $FLOW_HOME" >&2; exit 1; }
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "setup: no ihp-sg13g2 kit under $PDK_ROOT" >&2; exit 1; }
python3 -m venv .venv
.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
