#!/usr/bin/env bash
# Model bench: block figures at one corner, the transistor loop, then the model
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
    if [[ -z ${!name:-} ]]; then
        echo "model: $name is not set; run this through signoff" >&2
        exit 1
    fi
done
work=$SIGNOFF_DIR

# Decks get $ROOT written out, and the files that they include read it from
# the environment, as ngspice expands it there
export ROOT=$root

# The loop runs at an odd N, so the prescaler divides by 3 once in every
# division, and the model is compared with it there.
loop_n=49
mismatch_seeds="1 2 3 4 5 6 7 8"

# The same lines that make signoff void a run
ngspice_errors='^\s*((Error|ERROR|Fatal|FATAL)\b(\s*[^= ]|$)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit'

# run_deck FOLDER HEADER DECK [SED_EXPRESSION...]: the deck's body after the
# corner's models and cells, $ROOT written out, in a folder of its own
run_deck() {
    local folder=$work/$1 header=$2 deck=$3
    shift 3
    local edits=(-e '1d' -e "s#\\\$ROOT#$root#g")
    for expression in "$@"; do
        edits+=(-e "$expression")
    done
    mkdir -p "$folder"
    {
        echo "* gerfalcon-lo model bench, $(basename "$deck") at $SIGNOFF_CORNER"
        cat "$header"
        echo ".include $SIGNOFF_NETLIST"
        sed "${edits[@]}" "$deck"
    } > "$folder/run.sp"
    if ! (cd "$folder" && ngspice -b run.sp > run.log 2>&1); then
        echo "model: ngspice stopped on $folder/run.sp" >&2
        tail -20 "$folder/run.log" >&2
        return 1
    fi
    if grep -E -q "$ngspice_errors" "$folder/run.log"; then
        echo "model: ngspice reported an error in $folder/run.log" >&2
        grep -E "$ngspice_errors" "$folder/run.log" | head -5 >&2
        return 1
    fi
}

# mismatch header: the kit's mismatch switch on, one seed a sample
mismatch_header() {
    local seed=$1 path=$work/header_seed$1.spice
    sed -e 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' -e "s/^\.option seed=[0-9]*/.option seed=$seed/" \
        "$SIGNOFF_HEADER" > "$path"
    grep -q "MC_MM_SWITCH=1" "$path" || { echo "model: no mismatch switch in the header" >&2; return 1; }
    grep -q "^\.option seed=$seed" "$path" || { echo "model: no seed in the header" >&2; return 1; }
    echo "$path"
}

# block figures, two at a time
run_deck pump "$SIGNOFF_HEADER" "$root/benches/cp.sp" &
run_deck filter "$SIGNOFF_HEADER" "$root/benches/model_filter.sp" &
wait -n && wait -n
run_deck pfd "$SIGNOFF_HEADER" "$root/benches/model_pfd.sp" &
run_deck vco "$SIGNOFF_HEADER" "$root/benches/model_vco.sp" &
wait -n && wait -n
run_deck noise "$SIGNOFF_HEADER" "$root/benches/model_noise.sp"

# pump mismatch samples, the cp deck again with the kit's mismatch on
for seed in $mismatch_seeds; do
    run_deck "mismatch/seed$seed" "$(mismatch_header "$seed")" "$root/benches/cp.sp"
done

# the transistor loop, under the lock deck's own netlist and settings
run_deck loop "$SIGNOFF_HEADER" "$root/benches/lock.sp" "s/^\.param n = .*/.param n = $loop_n/"

# parameters, the model's run and the figures
tclsh "$root/scripts/model.tcl" "$work" "$loop_n" "$SIGNOFF_VDD"
