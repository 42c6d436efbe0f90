#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tests=$root/tests/ctrl
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
mkdir -p "$SIGNOFF_DIR"
out=$(cd "$SIGNOFF_DIR" && pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

fail() {
  echo "ctrl_tb: $1" >&2
  [ -f "${2:-}" ] && tail -n 20 "$2" >&2
  exit 1
}

# step NAME COMMAND...: runs COMMAND with its output in $out/NAME.log
step() {
  local name=$1
  shift
  "$@" >"$out/$name.log" 2>&1 || fail "$name failed (exit $?)" "$out/$name.log"
}

# figure NAME LOG: the one value printed as `NAME = N` in LOG
figure() {
  local lines
  lines=$(grep -E "^$1 = [0-9]+\$" "$2" || true)
  [ "$(grep -c . <<<"$lines")" -eq 1 ] || fail "no single '$1 = N' line in $2" "$2"
  echo "${lines##* = }"
}

# self-checking bench
step tb_compile iverilog -g2012 -I "$tests" -o "$out/ctrl_tb.vvp" \
  "$tests/ctrl_tb.sv" "$tests/ctrl_model.sv" "$root/rtl/ds_ctrl.sv"
step tb_run vvp -n "$out/ctrl_tb.vvp"
failures=$(figure failures "$out/tb_run.log")

# gate netlist, mapped by the same script as the SPICE netlist
step synth env LIB="$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib" SRC="$root/rtl/ds_ctrl.sv" \
  OUT="$out/ds_ctrl.json" NETLIST="$out/ds_ctrl_gate.v" TMPDIR=/tmp \
  yosys -q -l "$out/yosys.log" -c "$root/rtl/ds_ctrl_synth.tcl"

# reset test, once on each netlist
step reset_rtl_compile iverilog -g2012 -I "$tests" -o "$out/reset_rtl.vvp" \
  "$tests/ctrl_reset_tb.sv" "$root/rtl/ds_ctrl.sv"
step reset_rtl_run vvp -n "$out/reset_rtl.vvp"
step reset_gate_compile iverilog -g2012 -I "$tests" -o "$out/reset_gate.vvp" \
  "$tests/ctrl_reset_tb.sv" "$out/ds_ctrl_gate.v" \
  "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v"
step reset_gate_run vvp -n "$out/reset_gate.vvp"
unknown_rtl=$(figure unknown "$out/reset_rtl_run.log")
unknown_gate=$(figure unknown "$out/reset_gate_run.log")

# one figure for the reset test: the unknowns of the RTL and of the gate netlist added
echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_gate))"
