#!/usr/bin/env bash
# Hayslew model records
set -uo pipefail

record=${1:?usage: run.sh cards|slew_load|noise|two_tone [corner,corner...]}
corners=${2:-tt}
corners=${corners//,/ }
osdi=build/model/hayslew.osdi
cards=build/records/cards/spec/model
out=build/records
python=${PYTHON:-python3}

fail() {
    echo "run.sh: error: $*" >&2
    exit 1
}

# run one deck on the model at one corner's card, in its own folder
run_deck() {
    local deck=$1 corner=$2
    local dir=$out/$record/$corner
    local card=$cards/$corner/hayslew_card.sp
    [ -f "$osdi" ] || fail "$osdi is missing; run make model"
    [ -f "$card" ] || fail "$card is missing; the model testbench writes it"
    rm -rf "$dir" && mkdir -p "$dir"
    cp "$osdi" "$card" "bench/records/$deck.sp" "$dir/"

    # take the supply and temperature from the specification's corner
    $python - "$corner" > "$dir/corner.inc" <<'PYTHON' || fail "no corner $corner in the limits file"
import sys, tomllib
corners = tomllib.load(open("signoff/hayslew.limits.toml", "rb"))["corner"]
corner = next(c for c in corners if c["name"] == sys.argv[1])
print(f".param vdd={corner['vdd']}\n.temp {corner['temp']}")
PYTHON

    # ngspice exits 0 after most errors, so its log is read as well
    (cd "$dir" && ngspice -b "$deck.sp" > run.log 2>&1) || fail "ngspice stopped on $dir/$deck.sp"
    if grep -qi "error" "$dir/run.log"; then
        grep -i "error" "$dir/run.log" >&2
        fail "see $dir/run.log"
    fi
    echo "run.sh: $record at $corner done in $dir"
}

mkdir -p "$out"
case $record in
cards)
    # The model testbench exits non-zero when its own row misses, so the run
    # counts as done wherever the card and the model's figure are there.
    rm -rf "$out/cards"
    signoff sim signoff/hayslew.toml model --corner "${corners// /,}" --samples 0 -j 2 \
        --out "$out/cards" > "$out/cards.log" 2>&1
    echo "run.sh: the model testbench exited with $?"
    cat "$out/cards.log"
    for corner in $corners; do
        [ -s "$cards/$corner/hayslew_card.sp" ] || fail "no card at $corner"
        grep -q "^model $corner: .*sr_model_vus=" "$out/cards.log" || fail "no model figure at $corner"
    done
    ;;
slew_load)
    core=$out/core/spec/record_slew_load/tt/slew_load.txt
    [ -f "$core" ] || fail "$core is missing; the transistor testbench writes it"
    table=$out/slew_load.csv
    echo "source,corner,load_pf,sr_vus,sr_1090_vus" > "$table.part"
    for corner in $corners; do
        run_deck slew_load "$corner"
        rows=$(tail -n +2 "$out/slew_load/$corner/slew_load.txt" | wc -l)
        [ "$rows" -eq 8 ] || fail "$rows loads at $corner, expected 8"
        tail -n +2 "$out/slew_load/$corner/slew_load.txt" | awk -v c="$corner" '{print "model," c "," $1 "," $2 "," $3}' >> "$table.part"
    done
    rows=$(tail -n +2 "$core" | wc -l)
    [ "$rows" -eq 3 ] || fail "$rows transistor loads, expected 3"
    tail -n +2 "$core" | awk '{print "transistors,tt," $1 "," $2 "," $3}' >> "$table.part"
    mv "$table.part" "$table"
    ;;
noise)
    for corner in $corners; do
        run_deck noise "$corner"
        grep "_1mhz_nv_" "$out/noise/$corner/run.log"
        awk 'NR == 1 {$1 = "frequency_hz"} {$1 = $1; gsub(/ /, ","); print}' \
            "$out/noise/$corner/noise.txt" > "$out/noise_$corner.csv"
    done
    ;;
two_tone)
    for corner in $corners; do
        run_deck two_tone "$corner"
        $python doc/curves.py two-tone --wave "$out/two_tone/$corner/two_tone_wave.txt" \
            --records "$out/two_tone/$corner" || fail "no spectrum at $corner"
        cp "$out/two_tone/$corner/two_tone.csv" "$out/two_tone_$corner.csv"
        cp "$out/two_tone/$corner/two_tone_spectrum.csv" "$out/two_tone_spectrum_$corner.csv"
    done
    ;;
*)
    fail "unknown record $record"
    ;;
esac
