#!/bin/bash
# Hayslew gain decoder logic bench

set -uo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
model=$root/build/model/hayslew.osdi
vdd=1.2
codes=(00 01 10 11)
targets=(0 6 12 12)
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

# Write the deck. The RTL runs under Icarus between bridges at the supply
# levels and drives the model's selects, with the source and load of every bench.
cat > cosim.sp <<DECK
* Hayslew logic bench around the model

* supply and output common-mode reference
VSUPPLY vdd 0 $vdd
VOCM vocm 0 0.5

* differential 1 MHz source through 100 ohm a side
VINP srcp 0 dc 0.3 sin(0.3 0.05 1meg)
BINN srcn 0 v=0.6-v(srcp)
RSP srcp inp 100
RSN srcn inn 100

* ADC sampling capacitors
CLP outp 0 2p
CLN outn 0 2p

* gain pins: code 11 until 1 us, then 00, 01, 10 and 11 with 1 ns edges
VG1 gain1 0 pwl(0 $vdd 1u $vdd 1.001u 0 13u 0 13.001u $vdd)
VG0 gain0 0 pwl(0 $vdd 1u $vdd 1.001u 0 7u 0 7.001u $vdd 13u $vdd 13.001u 0 19u 0 19.001u $vdd)

* RTL between the bridges
.model to_digital adc_bridge(in_low=$(level 0.45) in_high=$(level 0.55))
.model decoder d_cosim simulation="ivlng" sim_args=["$work/gain_decode.vvp"]
.model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$(level 0.5) t_rise=1n t_fall=1n)
AGAIN [gain1 gain0] [code1 code0] to_digital
ADECODE [code1 code0] [select0 select6 select12] decoder
ASELECT [select0 select6 select12] [sel0 sel6 sel12] to_analog

* model at the typical corner
.model hayslew_card hayslew_model
N1 inp inn outp outn vocm sel0 sel6 sel12 vdd 0 hayslew_card

.control
pre_osdi $model
set num_threads=1
tran 2n 25u 0 5n
let w = 2*pi*1e6
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let od_s = vod*sin(w*time)
let od_c = vod*cos(w*time)
let id_s = vid*sin(w*time)
let id_c = vid*cos(w*time)
let failures = 0
DECK

# measure each code over three periods, 2 us after its edge
for index in "${!codes[@]}"; do
    code=${codes[$index]}
    target=${targets[$index]}
    start=$((1 + segment * index))
    from="$((start + 2))u"
    to="$((start + 5))u"
    cat >> cosim.sp <<DECK

* code $code from $start us
meas tran o_s integ od_s from=$from to=$to
meas tran o_c integ od_c from=$from to=$to
meas tran i_s integ id_s from=$from to=$to
meas tran i_c integ id_c from=$from to=$to
meas tran s0 avg v(sel0) from=$from to=$to
meas tran s6 avg v(sel6) from=$from to=$to
meas tran s12 avg v(sel12) from=$from to=$to
let gain_db = 20*log10(sqrt(o_s^2+o_c^2)/sqrt(i_s^2+i_c^2))
let inverted = (o_s*i_s+o_c*i_c) lt 0
let high = (s0 gt $(level 0.9)) + (s6 gt $(level 0.9)) + (s12 gt $(level 0.9))
let low = (s0 lt $(level 0.1)) + (s6 lt $(level 0.1)) + (s12 lt $(level 0.1))
let one_hot = (high eq 1) and (low eq 2)
let gain_miss = (abs(gain_db-$target) gt 0.2) or inverted
let failures = failures+gain_miss+(one_hot eq 0)
echo "gain_db_$code = \$&gain_db"
echo "selects_$code = \$&s0 \$&s6 \$&s12"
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
for code in "${codes[@]}"; do
    grep -E "^gain_db_$code = -?[0-9]" cosim.log || fail "no gain at code $code"
    line=$(grep -E "^selects_$code = " cosim.log) || fail "no selects at code $code"
    say "${line/ = / at }"
done

# print the figures
echo "reset_failures = $reset_failures"
echo "cosim_failures = $cosim_failures"
echo "failures = $((reset_failures + cosim_failures))"
