#!/bin/sh
# Prints the unit count of each axis of the phase shifter, from the select pins of vps in a netlist.
set -eu
netlist=${1:?usage: sh tb/vps_units.sh NETLIST}
[ -f "$netlist" ] || { echo "vps_units.sh: $netlist is missing" >&2; exit 1; }
pins=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vps" { inside = 1; print; next }
            inside && /^\+/ { print; next } { inside = 0 }' "$netlist" | tr ' ' '\n')
i_units=$(printf '%s\n' "$pins" | grep -cE '^isel[0-9]+$' || true)
q_units=$(printf '%s\n' "$pins" | grep -cE '^qsel[0-9]+$' || true)
[ "$i_units" -gt 0 ] && [ "$q_units" -gt 0 ] || { echo "vps_units.sh: no select pins of vps in $netlist" >&2; exit 1; }
echo "$i_units $q_units"
