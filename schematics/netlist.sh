#!/bin/sh
set -eu
schematic=${1:?usage: netlist.sh SCHEMATIC.sch OUTPUT.spice}
output=${2:?usage: netlist.sh SCHEMATIC.sch OUTPUT.spice}
name=$(basename "$schematic" .sch)
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"

# xschem exits 1 without a message when HOME is unset or names no folder, so
# each cell gets its own HOME under build/. xschem makes .xschem in it.
export HOME="$root/build/home/xschem-$name"
mkdir -p "$HOME" "$(dirname "$output")"

# Remove the old netlist first, so that a failed run cannot leave it standing.
rm -f "$output"

status=0
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set lvs_netlist 1; set undo_type memory' \
    -o "$(dirname "$output")" -N "$(basename "$output")" "$schematic" || status=$?

# A symbol that xschem cannot find becomes an "IS MISSING" comment in the netlist.
if [ "$status" -ne 0 ] || [ ! -s "$output" ] ||
    ! grep -q "^\.subckt $name\( \|\$\)" "$output" ||
    grep -q "IS MISSING" "$output"; then
    echo "netlist.sh: no netlist of $name from $schematic (xschem exit $status)" >&2
    rm -f "$output"
    exit 1
fi
