#!/bin/bash
# Hayslew headroom bench

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:-unnamed}
figures=(tail_margin_mv pair_margin_mv tail2_margin_mv pair2_margin_mv)
codes=(00 01 10)

say() {
    echo "headroom.sh: $*"
}

fail() {
    echo "headroom.sh: failed: $*"
    exit 1
}

# shared helpers of the command testbenches
source "$root/bench/whole_circuit.sh"
cells_line=$(kit_cells_line "$header")

# Take a common mode from the row's point in the named variable, or the
# default without one, and say where it came from.
row_point() {
    local -n value=$1 origin=$2
    local variable=$3 default=$4 what=$5
    value=${!variable:-}
    origin=$variable
    if [ -z "$value" ]; then
        value=$default
        origin="the default, $variable unset"
    fi
    [[ $value =~ ^[+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$what '$value' is not a number"
}
row_point vcm_in source_of_vcm SIGNOFF_VCM_IN 0.3 "input common mode"
row_point vocm source_of_vocm SIGNOFF_VOCM 0.5 "output common mode"

cd "$work"
rm -f headroom.log headroom_stderr.log headroom_margins.sp
say "corner $corner, working in $work"
say "input common mode $vcm_in V ($source_of_vcm)"
say "output common mode $vocm V ($source_of_vocm)"

write_top "$root"

# find the stage devices by their connections
python3 "$root/design/ota_devices.py" --netlist "$netlist" --netlist hayslew_top.spice \
    --margins headroom_margins.sp > headroom_devices.log 2>&1 \
    || { cat headroom_devices.log; fail "devices"; }
cat headroom_devices.log

# write one operating point for each gain code
{
    cat <<EOF
* Hayslew headroom at $corner
.include $header
.include $netlist
$cells_line
.include hayslew_top.spice

* circuit under test, inputs at the mixer common mode of the run
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
$pd_lines
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 0
VG0 gain0 0 0
VINP srcp 0 $vcm_in
VINN srcn 0 $vcm_in
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors, reference and bias
CLP outp 0 2p
CLN outn 0 2p
.nodeset v(outp)=$vocm v(outn)=$vocm
VOCM vocm_ref 0 $vocm
RVOCM vocm_ref vocm 2k
IREF 0 iref 20u

.control
EOF
    for code in "${codes[@]}"; do
        gain1=0
        gain0=0
        if [ "${code:0:1}" = 1 ]; then gain1=$vdd; fi
        if [ "${code:1:1}" = 1 ]; then gain0=$vdd; fi
        echo "alter vg1 dc=$gain1"
        echo "alter vg0 dc=$gain0"
        echo "op"
        echo "echo \"outputs_$code = \$&v(outp) \$&v(outn)\""
        cat headroom_margins.sp
        for figure in "${figures[@]}"; do
            echo "echo \"${figure}_$code = \$&$figure\""
        done
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > headroom_run.sp

say "running the operating points at codes ${codes[*]}"
run_ngspice headroom_run.sp headroom.log

# A wrong operating point voids its margins, so each code's outputs must sit
# within 20 mV of vocm, the output common-mode row's limit. A wider window
# passes a reference left at 0.5 V when vocm is 0.55 V.
for code in "${codes[@]}"; do
    read -r outp outn < <(awk -v name="outputs_$code" '$1 == name && $2 == "=" { print $3, $4 }' headroom.log) || true
    [[ ${outp:-x} =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ && ${outn:-x} =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
        || fail "no output voltages for code $code in headroom.log"
    awk -v p="$outp" -v n="$outn" -v code="$code" -v vocm="$vocm" 'BEGIN {
        cm = (p + n) / 2
        printf "out_cm_mv_%s = %.4g\n", code, (cm - vocm) * 1e3
        exit (cm < vocm - 0.02 || cm > vocm + 0.02) ? 1 : 0
    }' || fail "code $code: the outputs sit at $outp and $outn V, not near $vocm V (a wrong operating point)"
done

# print each code and the least of the three
for figure in "${figures[@]}"; do
    least=""
    for code in "${codes[@]}"; do
        value=$(awk -v name="${figure}_$code" '$1 == name && $2 == "=" { print $3 }' headroom.log)
        [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no number for ${figure}_$code in headroom.log"
        echo "${figure}_$code = $value"
        least=$(awk -v a="$value" -v b="$least" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    done
    echo "$figure = $least"
done
echo "vcm_in_v = $vcm_in"
echo "vocm_v = $vocm"
say "done"
