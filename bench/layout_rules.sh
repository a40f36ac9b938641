#!/bin/bash
# Hayslew layout rule bench

set -uo pipefail

gds=${1:?usage: layout_rules.sh GDS CELL}
cell=${2:?usage: layout_rules.sh GDS CELL}
python=${PYTHON_EXE:-/opt/eda/bin/python3}

fail() {
    echo "layout_rules.sh: failed: $*"
    exit 1
}

# Measure only the cell whose extraction the other benches simulate.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -r "$SIGNOFF_NETLIST" ] || fail "cannot read $SIGNOFF_NETLIST"
    grep -q -i -E "^\.subckt[[:space:]]+$cell([[:space:]]|$)" "$SIGNOFF_NETLIST" \
        || fail "$SIGNOFF_NETLIST holds no subcircuit $cell"
    echo "layout_rules.sh: $cell is the subcircuit of $SIGNOFF_NETLIST"
fi

echo "layout_rules.sh: LU.b and wide-metal spacing of $cell in $gds"
"$python" layout/rules.py "$gds" --top "$cell" || fail "layout/rules.py exited with $?"
