#!/bin/bash
# Hayslew gain decoder flow

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build}" && cd "${1:-$root/build}" && pwd)
work=$out/orfs
flow=$out/flow
results=$work/results/ihp-sg13g2/gain_decode/base
logs=$work/logs/ihp-sg13g2/gain_decode/base
reports=$work/reports/ihp-sg13g2/gain_decode/base
gds=$out/gds/gain_decode.gds
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}

say() {
    echo "run.sh: $*"
}

fail() {
    echo "run.sh: failed: $*"
    exit 1
}

# check the tools and the kit
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -x "$python_exe" ] || fail "$python_exe (KLayout's Python) is missing"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
masters=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
for file in "$masters" "$cells"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Start from an empty work folder, so that no stage is taken from an
# earlier run and the netlist depends on the sources alone.
rm -rf "$work" "$flow" "$gds"
mkdir -p "$work" "$flow" "$out/gds" "$out/tmp/gain_decode"

# Run the stock flow alone. Under a parallel make, such as the sign-off's, the
# inherited jobserver made the flow's own steps race for their inputs.
unset MAKEFLAGS MFLAGS MAKELEVEL
say "stock flow in $work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$flow/flow.log" 2>&1 || fail "the flow stopped (see $flow/flow.log)"
say "flow done in $((SECONDS - start)) s"
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# copy the layout and check its top cell
cp "$results/6_final.gds" "$gds" || fail "cannot copy 6_final.gds to $gds"
[ -s "$gds" ] || fail "$gds is empty"
top=$(TMPDIR="$out/tmp/gain_decode" "$python_exe" -c '
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(sorted(cell.name for cell in layout.top_cells())))
' "$gds") || fail "KLayout cannot read $gds"
[ "$top" = gain_decode ] || fail "$gds has top cells '$top', expected gain_decode alone"
say "layout in $gds, top cell $top"

# time both corners again and write the cell netlist
FLOW_RESULTS=$results STDCELL_CDL=$masters FLOW_CDL=$flow/gain_decode.cdl \
    openroad -no_init -exit "$root/flow/finish.tcl" > "$flow/finish.log" 2>&1 \
    || fail "finish.tcl stopped (see $flow/finish.log)"
if grep -q -E '^\[ERROR|^Error' "$flow/finish.log"; then
    fail "finish.tcl reported an error (see $flow/finish.log)"
fi
grep '^corner ' "$flow/finish.log"

# write the transistor view from the routed netlist and the extraction
python3 "$root/flow/netlist.py" --cdl "$flow/gain_decode.cdl" --masters "$masters" --cells "$cells" \
    --spef "$results/6_final.spef" --out "$flow/gain_decode.spice" || fail "netlist"

# read the figures from the flow's reports
python3 "$root/flow/report.py" --metrics "$logs/6_report.json" --finish "$reports/6_finish.rpt" \
    --route-metrics "$logs/5_2_route.json" --route-log "$logs/5_2_route.log" \
    --corners "$flow/finish.log" > "$flow/figures.txt" || fail "flow reports"
cat "$flow/figures.txt"
