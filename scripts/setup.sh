#!/usr/bin/env bash
# packages from Debian that the build and the benches use, and the tools of
# the machine image that they need
set -euo pipefail

packages="tcl tcllib make patch g++ gnuplot-nox rsync time"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y $missing
fi

for tool in ngspice verilator iverilog vvp yosys magic openroad klayout signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2"; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME has no ihp-sg13g2 platform"; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c "import klayout.db" || { echo "setup: PYTHON_EXE has no klayout module"; exit 1; }
echo "setup: packages and tools present"
