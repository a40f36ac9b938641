#!/bin/bash
# Hayslew gain decoder logic bench

set -uo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
model=$root/build/model/hayslew.osdi
vdd=1.2
input_cm=0.3

# Segments of 6 us after 1 us of code 11 powered down: every code awake, every
# code powered down, then code 00 awake again. Icarus sends an output to the
# bridge only when it changes, so pd starts high to give pdo and pdb an edge.
names=(00 01 10 11 pd_00 pd_01 pd_10 pd_11 wake_00)
codes=(00 01 10 11 00 01 10 11 00)
downs=(0 0 0 0 1 1 1 1 0)
targets=(0 6 12 12 - - - - 0)
segment=6

say() {
    echo "logic.sh: $*"
}

fail() {
    echo "logic.sh: failed: $*"
    exit 1
}

# check the tools and inputs
for tool in iverilog vvp ngspice bc; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
for file in "$root/rtl/gain_decode.sv" "$root/bench/gain_decode_reset.sv" "$model"; do
    [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$work" || fail "cannot make $work"
cd "$work" || fail "cannot enter $work"
rm -f reset.vvp reset.log gain_decode.vvp cosim.sp cosim.log
say "working in $work"

# run the reset test under Icarus
iverilog -g2012 -o reset.vvp "$root/rtl/gain_decode.sv" "$root/bench/gain_decode_reset.sv" \
    > reset_build.log 2>&1 || { cat reset_build.log; fail "iverilog on the reset test"; }
vvp -n reset.vvp > reset.log 2>&1
reset_status=$?
reset_failures=$(sed -n 's/^reset_failures = \([0-9][0-9]*\)$/\1/p' reset.log)
reset_checks=$(sed -n 's/^reset_checks = \([0-9][0-9]*\)$/\1/p' reset.log)
if [ -z "$reset_failures" ] || [ -z "$reset_checks" ]; then
    cat reset.log
    fail "the reset test printed no count (exit $reset_status)"
fi
if [ "$reset_status" -ne 0 ] && [ "$reset_failures" -eq 0 ]; then
    cat reset.log
    fail "the reset test exited with $reset_status and no failure counted"
fi
grep -E '^gain_decode_reset: FAIL' reset.log | head -5
say "reset test: $reset_checks checks, $reset_failures failures, exit $reset_status"

# compile the RTL for the co-simulation
iverilog -g2012 -o gain_decode.vvp "$root/rtl/gain_decode.sv" > cosim_build.log 2>&1 \
    || { cat cosim_build.log; fail "iverilog on the RTL"; }

# give a fraction of the supply in volts
level() {
    echo "$1 * $vdd" | bc -l
}

# Print the PWL of one input: its bit before 1 us, then its bit in each
# segment, with 1 ns edges.
schedule() {
    local now=$1
    shift
    local points="0 $(level "$now")" index=0 bit edge
    for bit in "$@"; do
        if [ "$bit" != "$now" ]; then
            edge=$((1 + segment * index))
            points="$points ${edge}u $(level "$now") ${edge}.001u $(level "$bit")"
            now=$bit
        fi
        index=$((index + 1))
    done
    echo "pwl($points)"
}

gain1_bits=()
gain0_bits=()
for code in "${codes[@]}"; do
    gain1_bits+=("${code:0:1}")
    gain0_bits+=("${code:1:1}")
done
end=$((1 + segment * ${#codes[@]}))

# Write the deck. The RTL runs under Icarus between bridges at the supply
# levels and drives the model's selects and power-down, with the source and
# load of every bench.
cat > cosim.sp <<DECK
* Hayslew logic bench around the model

* supply and output common-mode reference
VSUPPLY vdd 0 $vdd
VOCM vocm 0 0.5

* differential 1 MHz source through 100 ohm a side
VINP srcp 0 dc $input_cm sin($input_cm 0.05 1meg)
BINN srcn 0 v=$(echo "2 * $input_cm" | bc -l)-v(srcp)
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors
CLP outp 0 2p
CLN outn 0 2p

* gain and power-down pins, code 11 powered down until 1 us
VG1 gain1 0 $(schedule 1 "${gain1_bits[@]}")
VG0 gain0 0 $(schedule 1 "${gain0_bits[@]}")
VPD pd_drive 0 $(schedule 1 "${downs[@]}")
RPD pd_drive pd 1k

* RTL between the bridges
.model to_digital adc_bridge(in_low=$(level 0.45) in_high=$(level 0.55))
.model decoder d_cosim simulation="ivlng" sim_args=["$work/gain_decode.vvp"]
.model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$(level 0.5) t_rise=1n t_fall=1n)
AGAIN [gain1 gain0 pd] [code1 code0 down] to_digital
ADECODE [code1 code0 down] [select0 select6 select12 down_out up_out] decoder
ASELECT [select0 select6 select12 down_out up_out] [sel0 sel6 sel12 pdo pdb] to_analog

* model at the typical corner, powered down from the decoder
.model hayslew_card hayslew_model
N1 inp inn outp outn vocm sel0 sel6 sel12 pdo vdd 0 hayslew_card

.control
pre_osdi $model
set num_threads=1
tran 2n ${end}u 0 5n
let w = 2*pi*1e6
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let voc = (v(outp)+v(outn))/2
let vic = (v(inp)+v(inn))/2
let od_s = vod*sin(w*time)
let od_c = vod*cos(w*time)
let id_s = vid*sin(w*time)
let id_c = vid*cos(w*time)
let failures = 0
DECK

# measure each segment over three periods, 2 us after its edge
for index in "${!codes[@]}"; do
    code=${codes[$index]}
    down=${downs[$index]}
    target=${targets[$index]}
    start=$((1 + segment * index))
    from="$((start + 2))u"
    to="$((start + 5))u"
    name=${names[$index]}
    cat >> cosim.sp <<DECK

* code $code, pd $down, from $start us
meas tran o_s integ od_s from=$from to=$to
meas tran o_c integ od_c from=$from to=$to
meas tran i_s integ id_s from=$from to=$to
meas tran i_c integ id_c from=$from to=$to
meas tran s0 avg v(sel0) from=$from to=$to
meas tran s6 avg v(sel6) from=$from to=$to
meas tran s12 avg v(sel12) from=$from to=$to
meas tran p_down avg v(pdo) from=$from to=$to
meas tran p_up avg v(pdb) from=$from to=$to
meas tran cm_out avg voc from=$from to=$to
meas tran cm_in avg vic from=$from to=$to
let gain_db = 20*log10(sqrt(o_s^2+o_c^2)/sqrt(i_s^2+i_c^2))
let inverted = (o_s*i_s+o_c*i_c) lt 0
let high = (s0 gt $(level 0.9)) + (s6 gt $(level 0.9)) + (s12 gt $(level 0.9))
let low = (s0 lt $(level 0.1)) + (s6 lt $(level 0.1)) + (s12 lt $(level 0.1))
let one_hot = (high eq 1) and (low eq 2)
let cm_shift_mv = 1000*(cm_out-cm_in)
DECK
    if [ "$down" = 1 ]; then
        # Powered down, the outputs follow the inputs through the strings, so
        # they rest at the input common mode and carry the input inverted.
        cat >> cosim.sp <<DECK
let pd_pair = (p_down gt $(level 0.9)) and (p_up lt $(level 0.1))
let gain_miss = (gain_db gt 0) or (inverted eq 0) or (abs(cm_shift_mv) gt 10)
let failures = failures+gain_miss+(one_hot eq 0)+(s12 lt $(level 0.9))+(pd_pair eq 0)
DECK
    else
        cat >> cosim.sp <<DECK
let pd_pair = (p_down lt $(level 0.1)) and (p_up gt $(level 0.9))
let gain_miss = (abs(gain_db-$target) gt 0.2) or inverted
let failures = failures+gain_miss+(one_hot eq 0)+(pd_pair eq 0)
DECK
    fi
    cat >> cosim.sp <<DECK
echo "gain_db_$name = \$&gain_db"
echo "selects_$name = \$&s0 \$&s6 \$&s12"
echo "pdo_pdb_$name = \$&p_down \$&p_up"
echo "cm_shift_mv_$name = \$&cm_shift_mv"
DECK
done
cat >> cosim.sp <<DECK

echo "cosim_failures = \$&failures"
.endc
.end
DECK

# run the RTL and the model together
say "running the model with the RTL under Icarus"
ngspice -b cosim.sp > cosim.log 2>&1 || fail "ngspice exited with $? (see cosim.log)"
errors=$(grep -E -i -m 3 '^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|no such (vector|device|variable)|failed!|can.t find|unknown model' cosim.log)
[ -z "$errors" ] || fail "ngspice in cosim.log: $(echo "$errors" | tr '\n' ' ')"
cosim_failures=$(sed -n 's/^cosim_failures = \([0-9][0-9]*\)$/\1/p' cosim.log)
[ -n "$cosim_failures" ] || fail "the co-simulation printed no failure count"
for name in "${names[@]}"; do
    grep -E "^gain_db_$name = -?[0-9]" cosim.log || fail "no gain at $name"
    for figure in selects pdo_pdb cm_shift_mv; do
        line=$(grep -E "^${figure}_$name = -?[0-9]" cosim.log) || fail "no $figure at $name"
        say "${line/ = / at }"
    done
done

# print the figures
echo "reset_failures = $reset_failures"
echo "cosim_failures = $cosim_failures"
echo "failures = $((reset_failures + cosim_failures))"
