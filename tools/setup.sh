#!/usr/bin/env bash
# Installs what the project's commands use beyond this machine kind's image (ngspice, Yosys,
# Verilator, Icarus, OpenROAD, KLayout, Magic, Netgen and signoff come with it): make and a C++
# compiler, pytest and numpy for `make test`, matplotlib for `make plots`, gdstk for the layouts.
set -euo pipefail
PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make g++ python3 >/dev/null
python3 -m pip install -q --disable-pip-version-check pytest numpy matplotlib
"$PYTHON_EXE" -m pip install -q --disable-pip-version-check gdstk
"$PYTHON_EXE" -c "import gdstk, klayout.db"
python3 -c "import pytest, numpy, matplotlib"
for tool in ngspice yosys verilator iverilog vvp openroad klayout magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool (part of this machine kind's image)"; exit 1; }
done
