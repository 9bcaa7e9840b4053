#!/bin/sh
# Compiles and runs one testbench of phase_ctrl in Icarus: bench (every code) or reset.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
case "${1:-}" in
  bench) top=phase_ctrl_tb ;;
  reset) top=phase_ctrl_reset_tb ;;
  *) echo "usage: sh tb/logic.sh bench|reset" >&2; exit 2 ;;
esac
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
iverilog -g2012 -o "$out/$top.vvp" "$root/rtl/phase_ctrl.sv" "$root/tb/$top.sv"
vvp -n "$out/$top.vvp"
