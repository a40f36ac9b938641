# Hayslew command testbench helpers
# Sourced by a command testbench once it has defined fail.

# Check an ngspice log for errors, failed measures and non-convergence.
check_log() {
    local log=$1
    local found
    found=$(grep -E -i -m 3 '^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|no such (vector|device|variable)|failed!' "$log" || true)
    if [ -n "$found" ]; then
        fail "ngspice in $log: $(echo "$found" | tr '\n' ' ')"
    fi
}

# Print the include of the kit's standard cells for the gain decoder unless the header has them.
kit_cells_line() {
    if ! grep -q sg13g2_stdcell "$1"; then
        echo ".include ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    fi
}

# Tie the pd pin of a deck's hayslew or model low through a real source.
pd_lines="VPD pd_drive 0 0
RPD pd_drive pd 1k"

# Take the top level without its includes, so that the netlist's cells,
# extracted ones among them, are the only copies.
write_top() {
    grep -v -i '^\s*\.inc' "$1/circuit/hayslew.spice" > hayslew_top.spice
}

# Run a deck in batch mode, then check its log and its stderr's. Merged, a
# gmin-stepping note once landed inside a figure's line, and the figure read
# as no number.
run_ngspice() {
    local deck=$1 log=$2
    local errors=${2%.log}_stderr.log
    ngspice -b "$deck" > "$log" 2> "$errors" || fail "ngspice exited with $? on $deck (see $log and $errors)"
    check_log "$log"
    check_log "$errors"
    if grep -q "Transient op" "$log" "$errors"; then
        say "note: an operating point of $deck converged only by ngspice's transient fallback"
    fi
}

# Print the words after "NAME =" on a line of a log.
log_figures() {
    awk -v name="$1" '$1 == name && $2 == "=" { $1 = ""; $2 = ""; print }' "$2"
}

# Fail unless exactly COUNT words follow, each a number.
check_numbers() {
    local count=$1
    shift
    local value
    [ "$#" = "$count" ] || fail "expected $count measures, got '$*'"
    for value in "$@"; do
        [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "a measure is missing or not a number ($value)"
    done
}
