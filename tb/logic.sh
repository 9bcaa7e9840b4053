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

# UNITS OF THE PHASE SHIFTER
# The select width that the logic drives must be the phase shifter's unit
# count per axis.
units=$(sh "$root/tb/vps_units.sh" "${SIGNOFF_NETLIST:-$root/cells/vps.spice}")
i_units=${units% *}
q_units=${units#* }

iverilog -g2012 -o "$out/$top.vvp" -P"$top.I_UNITS=$i_units" -P"$top.Q_UNITS=$q_units" \
  "$root/rtl/phase_ctrl.sv" "$root/tb/$top.sv"
vvp -n "$out/$top.vvp"
