#!/bin/bash
# Hayslew model against the transistors

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:-unnamed}
osdi=$root/build/model/hayslew.osdi

say() {
    echo "model.sh: $*"
}

fail() {
    echo "model.sh: failed: $*"
    exit 1
}

# shared helpers of the command testbenches
source "$root/bench/whole_circuit.sh"
cells_line=$(kit_cells_line "$header")
circuit_lines=".include $header
.include $netlist
$cells_line
.include hayslew_top.spice"

# source resistance, ADC capacitors and vocm reference, as in the testbench fixture
fixture_lines="RSP srcp inp 100 noisy=0
RSN srcn inn 100 noisy=0
CLP outp 0 2p
CLN outn 0 2p
VOCM vocm_ref 0 0.5
RVOCM vocm_ref vocm 2k"

[ -s "$osdi" ] || fail "no compiled model at $osdi (make model)"
cd "$work"
rm -f slew_bound.op hayslew_card.sp model_*.log
say "corner $corner, working in $work"
say "figures with \"model\" in their name come from the Verilog-A model"

write_top "$root"

# write the probes of the design script and of the card
python3 "$root/design/slew_bound.py" slew_bound.op --write-probes slew_bound_probes.sp \
    --netlist "$netlist" --netlist hayslew_top.spice > model_probes.log 2>&1 \
    || { cat model_probes.log; fail "slew_bound probes"; }
python3 "$root/design/model_card.py" slew_bound.op --write-probes model_card_probes.sp \
    --netlist "$netlist" --netlist hayslew_top.spice >> model_probes.log 2>&1 \
    || { cat model_probes.log; fail "card probes"; }
say "probes written"

# run the transistors' operating point, with spare CMFBs for the common-mode loop
cat > model_op_run.sp <<EOF
* Hayslew model card, operating point at $corner
$circuit_lines
.include $root/design/slew_bound_op.sp

* Hold each spare's cmc at the circuit's level and move either its output
* common mode or cmc by 10 mV.
XCMA cma_out cma_out vocm cma_cmc xdut.vbn 0 vdd 0 cmfb
VCMA_OUT cma_out 0 0.5
BCMA cma_hold 0 v=v(xdut.cmc)
VCMA cma_hold cma_cmc 0
XCMB cmb_out cmb_out vocm cmb_cmc xdut.vbn 0 vdd 0 cmfb
VCMB_OUT cmb_out 0 0.51
BCMB cmb_hold 0 v=v(xdut.cmc)
VCMB cmb_hold cmb_cmc 0
XCMC cmc_out cmc_out vocm cmc_cmc xdut.vbn 0 vdd 0 cmfb
VCMC_OUT cmc_out 0 0.5
BCMC cmc_hold 0 v=v(xdut.cmc)+0.01
VCMC cmc_hold cmc_cmc 0

.control
let cmfb_gdda = (i(vcma) - i(vcmb))/0.01
let cmfb_gcmc = (i(vcmc) - i(vcma))/0.01
echo "cmfb.gdda = \$&cmfb_gdda" >> slew_bound.op
echo "cmfb.gcmc = \$&cmfb_gcmc" >> slew_bound.op
.endc
.include model_card_probes.sp
.include slew_bound_probes.sp
.end
EOF
say "running the operating point"
run_ngspice model_op_run.sp model_op.log
[ -s slew_bound.op ] || fail "the operating point wrote no slew_bound.op"

# write the card from it
python3 "$root/design/model_card.py" slew_bound.op --card hayslew_card.sp > model_card.log 2>&1 \
    || { cat model_card.log; fail "design/model_card.py"; }
grep '^card_' model_card.log | sed 's/^/model.sh: /'
say "card kept in $work/hayslew_card.sp"

# write the step deck, the same for the transistors and the model
step_deck() {
    cat <<EOF
* 0.8 V differential step up then down, 1 ns edges
.param vcm_in=0.3
VINP srcp 0 pwl(0 {vcm_in-0.21} 1u {vcm_in-0.21} 1.001u {vcm_in+0.21} 2u {vcm_in+0.21} 2.001u {vcm_in-0.21})
BINN srcn 0 v=2*{vcm_in}-v(srcp)
$fixture_lines
VSUPPLY vdd 0 {vdd}

.control
$1
tran 0.1n 3u 0 0.2n
let vod = v(outp)-v(outn)
let rate = deriv(vod)
meas tran sr_rise max rate from=1u to=2u
meas tran sr_fall min rate from=2u to=3u
meas tran vod_low find vod at=0.99u
meas tran vod_high find vod at=1.99u
let step_v = vod_high-vod_low
let level10 = vod_low+0.1*step_v
let level90 = vod_low+0.9*step_v
meas tran rise10 when vod=level10 rise=1 from=1u to=2u
meas tran rise90 when vod=level90 rise=1 from=1u to=2u
meas tran fall90 when vod=level90 fall=1 from=2u to=3u
meas tran fall10 when vod=level10 fall=1 from=2u to=3u
echo "step_measures = \$&sr_rise \$&sr_fall \$&vod_low \$&vod_high \$&rise10 \$&rise90 \$&fall90 \$&fall10"
.endc
EOF
}

cat > model_tran_transistors.sp <<EOF
* Hayslew slew step at $corner, transistors
$circuit_lines
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
$pd_lines
VG1 gain1 0 0
VG0 gain0 0 0
IREF 0 iref 20u
.nodeset v(outp)=0.5 v(outn)=0.5
$(step_deck "")
.end
EOF

cat > model_tran_model.sp <<EOF
* Hayslew slew step at $corner, Verilog-A model
.include $header
.include hayslew_card.sp
N1 inp inn outp outn vocm sel0 sel6 sel12 pd vdd 0 hayslew_card
$pd_lines
VSEL0 sel0 0 {vdd}
VSEL6 sel6 0 0
VSEL12 sel12 0 0
$(step_deck "pre_osdi $osdi")
.end
EOF

# take the model's gain at each code and its noise at 12 dB
cat > model_small.sp <<EOF
* Hayslew model gain and noise at $corner
.include $header
.include hayslew_card.sp
VSUPPLY vdd 0 {vdd}
VOCM vocm 0 0.5
$pd_lines
EOF
for code in 00 01 10; do
    sel0=0; sel6=0; sel12=0
    case $code in 00) sel0={vdd} ;; 01) sel6={vdd} ;; 10) sel12={vdd} ;; esac
    cat >> model_small.sp <<EOF
N$code inp$code inn$code outp$code outn$code vocm s0_$code s6_$code s12_$code pd vdd 0 hayslew_card
VS0_$code s0_$code 0 $sel0
VS6_$code s6_$code 0 $sel6
VS12_$code s12_$code 0 $sel12
VINP$code inp$code 0 dc 0.3 ac 1
BINN$code inn$code 0 v=0.6-v(inp$code)
CLP$code outp$code 0 2p
CLN$code outn$code 0 2p
EOF
done
cat >> model_small.sp <<EOF
VNSRC nsrc 0 dc 0.3 ac 1
VNSRCN nsrcn 0 dc 0.3
RNP nsrc ninp 100 noisy=0
RNN nsrcn ninn 100 noisy=0
NNOISE ninp ninn noutp noutn vocm 0 0 vdd pd vdd 0 hayslew_card
CNP noutp 0 2p
CNN noutn 0 2p
.control
pre_osdi $osdi
ac lin 1 10k 10k
let gain_model_db_code00 = db((v(outp00)-v(outn00))/(v(inp00)-v(inn00)))
let gain_model_db_code01 = db((v(outp01)-v(outn01))/(v(inp01)-v(inn01)))
let gain_model_db_code10 = db((v(outp10)-v(outn10))/(v(inp10)-v(inn10)))
echo "gain_model_db = \$&gain_model_db_code00 \$&gain_model_db_code01 \$&gain_model_db_code10"
noise v(noutp,noutn) VNSRC lin 1 1meg 1meg 1
setplot noise1
let vn_model_1mhz_nv = inoise_spectrum*1e9
echo "vn_model_1mhz_nv = \$&vn_model_1mhz_nv"
.endc
.end
EOF

# take the transistors' noise at 12 dB as the noise testbench does
cat > model_noise_transistors.sp <<EOF
* Hayslew noise at $corner, transistors
$circuit_lines
XDUT inp inn outp outn vocm iref gain1 gain0 pd vdd 0 hayslew
$pd_lines
VSUPPLY vdd 0 {vdd}
VG1 gain1 0 {vdd}
VG0 gain0 0 0
VINP srcp 0 dc 0.3 ac 1
VINN srcn 0 dc 0.3
$fixture_lines
IREF 0 iref 20u
.nodeset v(outp)=0.5 v(outn)=0.5
.control
noise v(outp,outn) VINP lin 1 1meg 1meg 1
setplot noise1
let vn_transistors_1mhz_nv = inoise_spectrum*1e9
echo "vn_transistors_1mhz_nv = \$&vn_transistors_1mhz_nv"
.endc
.end
EOF

# run the four decks, two at a time
say "running the transistors' step and noise"
run_ngspice model_tran_transistors.sp model_tran_transistors.log & first=$!
run_ngspice model_noise_transistors.sp model_noise_transistors.log & second=$!
wait $first || fail "the transistors' step"
wait $second || fail "the transistors' noise"
say "running the model's step, gains and noise"
run_ngspice model_tran_model.sp model_tran_model.log
run_ngspice model_small.sp model_small.log

# parse every figure strictly
transistors=$(log_figures step_measures model_tran_transistors.log)
model=$(log_figures step_measures model_tran_model.log)
gains=$(log_figures gain_model_db model_small.log)
vn_model=$(log_figures vn_model_1mhz_nv model_small.log)
vn_transistors=$(log_figures vn_transistors_1mhz_nv model_noise_transistors.log)
check_numbers 8 $transistors
check_numbers 8 $model
check_numbers 3 $gains
check_numbers 1 $vn_model
check_numbers 1 $vn_transistors

# take the lesser edge of each and compare
awk -v transistors="$transistors" -v model="$model" -v gains="$gains" \
    -v vn_model="$vn_model" -v vn_transistors="$vn_transistors" '
function rates(text, out,    m, step) {
    split(text, m, " ")
    step = m[4] - m[3]
    if (step < 0.7 || step > 0.9 || m[6] <= m[5] || m[8] <= m[7]) {
        printf "model.sh: failed: the output did not step 0.8 V up and back (%s)\n", text
        exit 1
    }
    out["peak"] = m[1] < -m[2] ? m[1] / 1e6 : -m[2] / 1e6
    up = 0.8 * step / (m[6] - m[5]) / 1e6
    down = 0.8 * step / (m[8] - m[7]) / 1e6
    out["1090"] = up < down ? up : down
}
BEGIN {
    rates(transistors, t)
    rates(model, v)
    split(gains, g, " ")
    peak_error = 100 * (v["peak"] > t["peak"] ? v["peak"] - t["peak"] : t["peak"] - v["peak"]) / t["peak"]
    error_1090 = 100 * (v["1090"] > t["1090"] ? v["1090"] - t["1090"] : t["1090"] - v["1090"]) / t["1090"]
    printf "sr_transistors_vus = %.4g\n", t["peak"]
    printf "sr_model_vus = %.4g\n", v["peak"]
    printf "sr_peak_error_pct = %.4g\n", peak_error
    printf "sr_1090_transistors_vus = %.4g\n", t["1090"]
    printf "sr_1090_model_vus = %.4g\n", v["1090"]
    printf "sr_1090_error_pct = %.4g\n", error_1090

    # The peak is mostly recovery from the input edge, so the row also
    # takes the 10-90 % rate, where the output really slews.
    printf "sr_error_pct = %.4g\n", (peak_error > error_1090 ? peak_error : error_1090)
    printf "gain_model_db_code00 = %.4g\n", g[1]
    printf "gain_model_db_code01 = %.4g\n", g[2]
    printf "gain_model_db_code10 = %.4g\n", g[3]
    printf "vn_model_1mhz_nv = %.4g\n", vn_model
    printf "vn_transistors_1mhz_nv = %.4g\n", vn_transistors
}'
say "transistors' nominal gains are 0, 6 and 12 dB at the pins"
say "done"
