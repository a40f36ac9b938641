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

# shared helpers of the command testbenches
source "$root/bench/whole_circuit.sh"
cells_line=$(kit_cells_line "$header")

cd "$work"
rm -f slew_bound.op slew_bound_op.log slew_bound_tran.log slew_bound_op_stderr.log slew_bound_tran_stderr.log slew_bound_currents.save slew_bound_currents.let
say "corner $corner, working in $work"

write_top "$root"

# write the probes and the transient's currents, every device found by its connections
python3 "$root/design/slew_bound.py" slew_bound.op --write-probes slew_bound_probes.sp \
    --netlist "$netlist" --netlist hayslew_top.spice > slew_bound_probes.log 2>&1 \
    || { cat slew_bound_probes.log; fail "probes"; }
python3 "$root/design/slew_bound.py" slew_bound.op --write-currents slew_bound_currents \
    --netlist "$netlist" --netlist hayslew_top.spice >> slew_bound_probes.log 2>&1 \
    || { cat slew_bound_probes.log; fail "transient currents"; }
say "probes written"

# run the operating point
cat > slew_bound_op_run.sp <<EOF
* Hayslew slew-rate bound, operating point at $corner
.include $header
.include $netlist
$cells_line
.include hayslew_top.spice
.include $root/design/slew_bound_op.sp
.include slew_bound_probes.sp
.end
EOF
say "running the operating point"
run_ngspice slew_bound_op_run.sp slew_bound_op.log
[ -s slew_bound.op ] || fail "the operating point wrote no slew_bound.op"
grep -E '^(vgate_step_mv|inet_step_ua) = ' slew_bound_op.log | sed 's/^/slew_bound.sh: mid-edge /'

# run the design script on it
say "running design/slew_bound.py"
python3 "$root/design/slew_bound.py" slew_bound.op > slew_bound_script.log 2>&1 \
    || { cat slew_bound_script.log; fail "design/slew_bound.py"; }
cat slew_bound_script.log
script_value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' slew_bound_script.log
}
op_value() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' slew_bound.op
}
bound=$(script_value sr_bound_vus)
slowest=$(script_value slowest_node)
[ -n "$bound" ] && [ -n "$slowest" ] || fail "design/slew_bound.py printed no sr_bound_vus or slowest_node"
for name in peak.xmp5.ids peak.xmp6.ids xmp5.ids xmp6.ids; do
    [ -n "$(op_value $name)" ] || fail "slew_bound.op has no $name"
done

# step the input as the slew testbench does, both edges
cat > slew_bound_tran_run.sp <<EOF
* Hayslew slew-rate bound, transient step at $corner
.include $header
.include $netlist
$cells_line
.include hayslew_top.spice
.param vcm_in=0.3

* circuit under test at code 00 (0 dB)
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
$pd_lines
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0

* 0.8 V differential output step, up at 1 us and down at 2 us, 1 ns edges
VINP srcp 0 pwl(0 {vcm_in-0.21} 1u {vcm_in-0.21} 1.001u {vcm_in+0.21} 2u {vcm_in+0.21} 2.001u {vcm_in-0.21})
BINN srcn 0 v=2*{vcm_in}-v(srcp)
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors, reference and bias
CLP outp 0 2p
CLN outn 0 2p
VOCM vocm_ref 0 0.5
RVOCM vocm_ref vocm 2k
IREF 0 iref 20u

.control
save v(outp) v(outn)
$(cat slew_bound_currents.save)
tran 0.1n 3u 0 0.2n
$(cat slew_bound_currents.let)
let vod = v(outp) - v(outn)
meas tran vod_low find vod at=0.99u
meas tran vod_high find vod at=1.99u
let level10 = vod_low + 0.1*(vod_high - vod_low)
let level90 = vod_low + 0.9*(vod_high - vod_low)
meas tran rise10 when vod=level10 rise=1 from=1u to=2u
meas tran rise90 when vod=level90 rise=1 from=1u to=2u
meas tran fall90 when vod=level90 fall=1 from=2u to=3u
meas tran fall10 when vod=level10 fall=1 from=2u to=3u

* how near each node's devices come to their limit: the pair's tail all
* in one side, the stage-2 tail all in one side, a driver at its peak or off
let use1 = abs(i_xmp1 - i_xmp2)/(i_xmp1 + i_xmp2)
let use2 = abs(i_xmn3 - i_xmn4)/(i_xmn3 + i_xmn4)
let use5 = i_xmp5/$(op_value peak.xmp5.ids)
let use5 = use5 + (1 - i_xmp5/$(op_value xmp5.ids) - use5)*(1 - i_xmp5/$(op_value xmp5.ids) gt use5)
let use6 = i_xmp6/$(op_value peak.xmp6.ids)
let use6 = use6 + (1 - i_xmp6/$(op_value xmp6.ids) - use6)*(1 - i_xmp6/$(op_value xmp6.ids) gt use6)
let use3 = use5 + (use6 - use5)*(use6 gt use5)
meas tran use1_rise max use1 from=\$&rise10 to=\$&rise90
meas tran use1_fall max use1 from=\$&fall90 to=\$&fall10
meas tran use2_rise max use2 from=\$&rise10 to=\$&rise90
meas tran use2_fall max use2 from=\$&fall90 to=\$&fall10
meas tran use3_rise max use3 from=\$&rise10 to=\$&rise90
meas tran use3_fall max use3 from=\$&fall90 to=\$&fall10
echo "tran_low = \$&vod_low"
echo "tran_high = \$&vod_high"
echo "tran_times = \$&rise10 \$&rise90 \$&fall90 \$&fall10"
echo "tran_use_rise = \$&use1_rise \$&use2_rise \$&use3_rise"
echo "tran_use_fall = \$&use1_fall \$&use2_fall \$&use3_fall"
.endc
.end
EOF
say "running the transient step"
run_ngspice slew_bound_tran_run.sp slew_bound_tran.log

low=$(log_figures tran_low slew_bound_tran.log)
high=$(log_figures tran_high slew_bound_tran.log)
times=$(log_figures tran_times slew_bound_tran.log)
use_rise=$(log_figures tran_use_rise slew_bound_tran.log)
use_fall=$(log_figures tran_use_fall slew_bound_tran.log)
check_numbers 12 $low $high $times $use_rise $use_fall

# take the lesser 10-90 % edge, the ratio and the node that runs out of current
awk -v low="$low" -v high="$high" -v times="$times" -v rise="$use_rise" -v fall="$use_fall" \
    -v bound="$bound" -v slowest="$slowest" 'BEGIN {
    split(times, t, " "); split(rise, r, " "); split(fall, f, " ")
    step = high - low
    printf "slew_bound.sh: output step %.3f V, from %.3f to %.3f V\n", step, low, high
    if (step <= 0 || t[2] <= t[1] || t[4] <= t[3]) {
        print "slew_bound.sh: failed: the output did not step up and back, or a 10 % level comes after its 90 %"
        exit 1
    }
    up = 0.8 * step / (t[2] - t[1]) / 1e6
    down = 0.8 * step / (t[4] - t[3]) / 1e6
    rate = up < down ? up : down
    printf "tran_1090_rise_vus = %.4g\n", up
    printf "tran_1090_fall_vus = %.4g\n", down
    printf "sr_1090_vus = %.4g\n", rate
    printf "bound_ratio = %.4f\n", bound / rate

    node = 0; most = -1
    for (i = 1; i <= 3; i++) {
        use = r[i] > f[i] ? r[i] : f[i]
        printf "tran_use_node%d = %.4f\n", i, use
        if (use > most) { most = use; node = i }
    }
    printf "tran_slowest_node = %d\n", node
    printf "slowest_node_differs = %d\n", node != slowest
}'
say "done"
