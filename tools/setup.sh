#!/usr/bin/env bash
# Installs what the project's commands use beyond this machine kind's image (ngspice, Yosys,
# Verilator, Icarus, OpenROAD, KLayout, Magic, Netgen and signoff come with it): make, a C++
# compiler, Debian's python3 with venv, and the project's own virtual environment .venv/ with
# pytest and numpy (`make test`, the measurement code, the model), matplotlib (`make plots`),
# gdstk, the klayout module and psutil (the layouts; the kit's PCell library imports psutil). Every command of the project runs .venv/bin/python,
# so nothing depends on which python3 comes first on PATH, and nothing is installed into an
# interpreter of the system or of the machine's image.
set -euo pipefail
cd "$(dirname "$0")/.."
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make g++ python3 python3-venv >/dev/null
[ -x .venv/bin/python ] || /usr/bin/python3 -m venv .venv
# pinned: the versions this set-up first installed (klayout as in the image's
# $PYTHON_EXE, so the kit's PCells draw the same shapes)
.venv/bin/python -m pip install -q --disable-pip-version-check \
  pytest==9.2.0 numpy==2.5.5 matplotlib==3.11.2 gdstk==1.0.3 klayout==0.30.12 psutil==7.2.2
.venv/bin/python -c "import pytest, numpy, matplotlib, gdstk, klayout.db"
for tool in ngspice yosys verilator iverilog vvp openroad klayout magic netgen signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool (part of this machine kind's image)"; exit 1; }
done
