# Deck runner shared by the command benches; source it after setting bench
# (the bench's name, for messages) and root

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
    if [[ -z ${!name:-} ]]; then
        echo "$bench: $name is not set; run this through signoff" >&2
        exit 1
    fi
done
work=$SIGNOFF_DIR

# Decks get $ROOT written out, and the files that they include read it from
# the environment, as ngspice expands it there
export ROOT=$root

# The same lines that make signoff void a run
ngspice_errors='^\s*((Error|ERROR|Fatal|FATAL)\b(\s*[^= ]|$)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit'

# run_deck FOLDER HEADER DECK [SED_EXPRESSION...]: the deck's body after the
# corner's models and cells, $ROOT written out, in FOLDER under the run's own
# (. for the run's folder itself). A parameter that the header sets, such as
# n from the bench's `at`, replaces the deck's own line for it. The deck's
# CPU seconds, its own and those of the programs that it starts, go to cpu.txt.
run_deck() {
    local folder=$work/$1 header=$2 deck=$3
    shift 3
    local edits=(-e '1d' -e "s#\\\$ROOT#$root#g")
    local parameter
    for parameter in $(sed -n 's/^\.param \([A-Za-z_][A-Za-z0-9_]*\)=.*/\1/p' "$header"); do
        edits+=(-e "/^\\.param $parameter *=/d")
    done
    local expression
    for expression in "$@"; do
        edits+=(-e "$expression")
    done
    mkdir -p "$folder"
    rm -f "$folder/run.log" "$folder/cpu.txt"
    {
        echo "* gerfalcon-lo $bench bench, $(basename "$deck") at $SIGNOFF_CORNER"
        cat "$header"
        echo ".include $SIGNOFF_NETLIST"
        sed "${edits[@]}" "$deck"
    } > "$folder/run.sp"
    if ! (cd "$folder" && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1); then
        echo "$bench: ngspice stopped on $folder/run.sp" >&2
        tail -20 "$folder/run.log" >&2
        return 1
    fi
    if grep -E -q "$ngspice_errors" "$folder/run.log"; then
        echo "$bench: ngspice reported an error in $folder/run.log" >&2
        grep -E "$ngspice_errors" "$folder/run.log" | head -5 >&2
        return 1
    fi
}

# deck_cpu FOLDER...: CPU seconds of the decks run in those folders
deck_cpu() {
    local folder total=0 user system
    for folder in "$@"; do
        if ! read -r user system < <(tail -1 "$work/$folder/cpu.txt" 2>/dev/null) \
            || [[ ! $user =~ ^[0-9.]+$ || ! $system =~ ^[0-9.]+$ ]]; then
            echo "$bench: no CPU time for the deck in $work/$folder" >&2
            return 1
        fi
        total=$(awk -v a="$total" -v b="$user" -v c="$system" 'BEGIN { printf "%.1f", a + b + c }')
    done
    echo "$total"
}

# mismatch header: the kit's mismatch switch on, one seed a sample
mismatch_header() {
    local seed=$1 path=$work/header_seed$1.spice
    sed -e 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' -e "s/^\.option seed=[0-9]*/.option seed=$seed/" \
        "$SIGNOFF_HEADER" > "$path"
    grep -q "MC_MM_SWITCH=1" "$path" || { echo "$bench: no mismatch switch in the header" >&2; return 1; }
    grep -q "^\.option seed=$seed" "$path" || { echo "$bench: no seed in the header" >&2; return 1; }
    echo "$path"
}

# run_blocks NAME...: the model's block decks, two at a time, and none
# started once one has failed. pump holds the extracted core's currents and
# mismatch/seed1 to seed8 the same deck with the kit's mismatch on.
mismatch_seeds="1 2 3 4 5 6 7 8"
block_folders=()
run_blocks() {
    local name seed
    local queue=()
    for name in "$@"; do
        case $name in
            pump) queue+=("pump cp.sp") ;;
            filter) queue+=("filter model_filter.sp") ;;
            pfd) queue+=("pfd model_pfd.sp") ;;
            vco) queue+=("vco model_vco.sp") ;;
            noise) queue+=("noise model_noise.sp") ;;
            divider) queue+=("divider model_divider.sp") ;;
            mismatch)
                for seed in $mismatch_seeds; do
                    queue+=("mismatch/seed$seed cp.sp $seed")
                done
                ;;
            *) echo "$bench: no block deck named $name" >&2; return 1 ;;
        esac
    done

    local entry folder deck header running=0 status=0
    for entry in "${queue[@]}"; do
        read -r folder deck seed <<< "$entry"
        header=$SIGNOFF_HEADER
        if [[ -n $seed ]]; then
            header=$(mismatch_header "$seed") || return 1
        fi
        run_deck "$folder" "$header" "$root/benches/$deck" &
        block_folders+=("$folder")
        running=$((running + 1))
        if ((running == 2)); then
            wait -n || status=1
            running=$((running - 1))
        fi
        if ((status != 0)); then
            break
        fi
    done
    while ((running > 0)); do
        wait -n || status=1
        running=$((running - 1))
    done
    return $status
}
