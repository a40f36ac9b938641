#!/bin/bash
# Hayslew xschem netlist

set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
schematic=${1:?usage: netlist.sh SCHEMATIC FOLDER [RCFILE]}
out=${2:?usage: netlist.sh SCHEMATIC FOLDER [RCFILE]}
rcfile=${3:-$here/xschemrc}
name=$(basename "$schematic" .sch)
netlist=$out/$name.spice
log=$out/$name.xschem.log

fail() {
    echo "netlist.sh: failed: $*"
    exit 1
}

command -v xschem > /dev/null || fail "xschem is not on the PATH"
[ -f "$schematic" ] || fail "$schematic is missing"
[ -f "$rcfile" ] || fail "$rcfile is missing"
mkdir -p "$out" || fail "cannot make $out"
rm -f "$netlist"

# Netlist without X. Readline is left off (-r), because with it xschem
# prints nothing when its output is not a terminal, errors included.
echo "netlist.sh: $schematic into $out"
env -u DISPLAY xschem -r -x -q --rcfile "$rcfile" -n -s -o "$out" "$schematic" > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "xschem exited with $status (see $log)"
[ -s "$netlist" ] || fail "xschem wrote no $netlist"

# xschem exits 0 on a missing symbol or an unreadable include, so read its words
found=$(grep -h -i -E "error|IS MISSING|no matching \.subckt" "$log" "$netlist" | head -3)
[ -z "$found" ] || fail "xschem reported: $found"
echo "netlist.sh: wrote $netlist"
