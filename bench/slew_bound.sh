#!/bin/bash
# Hayslew slew-rate bound bench

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-unnamed}

say() {
    echo "slew_bound.sh: $*"
}

fail() {
    echo "slew_bound.sh: failed: $*"
    exit 1
}

# Check an ngspice log for errors, failed measures and non-convergence.
check_log() {
    local log=$1
    local found
    found=$(grep -E -i -m 3 '^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|no such (vector|device|variable)|failed!' "$log" || true)
    if [ -n "$found" ]; then
        fail "ngspice in $log: $(echo "$found" | tr '\n' ' ')"
    fi
}

# Load the kit's standard cells for the gain decoder unless the header does.
cells_line=""
if ! grep -q sg13g2_stdcell "$header"; then
    cells_line=".include ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
fi

cd "$work"
rm -f slew_bound.op slew_bound_op.log slew_bound_tran.log
say "corner $corner, working in $work"

# write the probes for every named device and every other part on the nodes
python3 "$root/design/slew_bound.py" slew_bound.op --write-probes slew_bound_probes.sp \
    --netlist "$netlist" --netlist "$root/circuit/hayslew.spice" > slew_bound_probes.log 2>&1 \
    || { cat slew_bound_probes.log; fail "probes"; }
say "probes written"

# run the operating point
cat > slew_bound_op_run.sp <<EOF
* Hayslew slew-rate bound, operating point at $corner
.include $header
.include $netlist
$cells_line
.include $root/circuit/hayslew.spice
.include $root/design/slew_bound_op.sp
.include slew_bound_probes.sp
.end
EOF
say "running the operating point"
ngspice -b slew_bound_op_run.sp > slew_bound_op.log 2>&1 || fail "ngspice exited with $? on the operating point"
check_log slew_bound_op.log
if grep -q "Transient op" slew_bound_op.log; then
    say "note: the operating point converged only by ngspice's transient fallback"
fi
[ -s slew_bound.op ] || fail "the operating point wrote no slew_bound.op"

# run the design script on it
say "running design/slew_bound.py"
python3 "$root/design/slew_bound.py" slew_bound.op > slew_bound_script.log 2>&1 \
    || { cat slew_bound_script.log; fail "design/slew_bound.py"; }
cat slew_bound_script.log
bound=$(awk '$1 == "sr_bound_vus" && $2 == "=" { print $3 }' slew_bound_script.log)
[ -n "$bound" ] || fail "design/slew_bound.py printed no sr_bound_vus"

# step the input, both edges
cat > slew_bound_tran_run.sp <<EOF
* Hayslew slew-rate bound, transient step at $corner
.include $header
.include $netlist
$cells_line
.include $root/circuit/hayslew.spice

* circuit under test at code 00 (0 dB)
XDUT inp inn outp outn vocm iref gain1 gain0 vdd 0 hayslew
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* 0.8 V differential step at the input, up at 1 us and down at 2 us
VINP srcp 0 pwl(0 0.1 1u 0.1 1.001u 0.5 2u 0.5 2.001u 0.1)
VINN srcn 0 pwl(0 0.5 1u 0.5 1.001u 0.1 2u 0.1 2.001u 0.5)
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors, reference and bias
CLP outp 0 2p
CLN outn 0 2p
VOCM vocm 0 0.5
IREF 0 iref 20u

.control
save v(outp) v(outn)
tran 0.1n 3u 0 0.2n
let vod = v(outp) - v(outn)
let rate = deriv(vod)
meas tran rise_peak max rate from=1u to=2u
meas tran fall_peak min rate from=2u to=3u
meas tran vod_low find vod at=0.99u
meas tran vod_high find vod at=1.99u
echo "tran_rise = \$&rise_peak"
echo "tran_fall = \$&fall_peak"
echo "tran_low = \$&vod_low"
echo "tran_high = \$&vod_high"
.endc
.end
EOF
say "running the transient step"
ngspice -b slew_bound_tran_run.sp > slew_bound_tran.log 2>&1 || fail "ngspice exited with $? on the transient"
check_log slew_bound_tran.log

value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' slew_bound_tran.log
}
rise=$(value tran_rise)
fall=$(value tran_fall)
low=$(value tran_low)
high=$(value tran_high)
for figure in "$rise" "$fall" "$low" "$high"; do
    [[ $figure =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "a transient measure is missing or not a number ($rise, $fall, $low, $high)"
done

# take the lesser edge and the ratio
awk -v rise="$rise" -v fall="$fall" -v low="$low" -v high="$high" -v bound="$bound" 'BEGIN {
    rise = rise / 1e6; fall = -fall / 1e6
    rate = rise < fall ? rise : fall
    printf "slew_bound.sh: output step %.3f V, from %.3f to %.3f V\n", high - low, low, high
    if (rate <= 0) {
        print "slew_bound.sh: failed: a peak measure is zero or of the wrong sign, as for a window outside the run"
        exit 1
    }
    printf "tran_rise_vus = %.4g\n", rise
    printf "tran_fall_vus = %.4g\n", fall
    printf "bound_ratio = %.4f\n", bound / rate
}'
say "done"
