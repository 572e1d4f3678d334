#!/usr/bin/env bash
# Lock bench: the model's block decks, the transistor loop, then the model
set -euo pipefail

bench=lock
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/scripts/run_deck.sh"

if [[ ! ${SIGNOFF_N:-} =~ ^[0-9]+(\.0*)?$ ]]; then
    echo "lock: SIGNOFF_N of '${SIGNOFF_N:-}' is no whole number" >&2
    exit 1
fi
n=${SIGNOFF_N%%.*}
release=100e-9

# Block decks and the model's parameters come first, so that a broken block
# stops the bench in seconds and not after a loop run.
run_blocks filter pfd pump vco divider mismatch
tclsh "$root/scripts/model.tcl" check "$work" "$SIGNOFF_VDD"
blocks_cpu=$(deck_cpu "${block_folders[@]}")

# the loop, in the run's own folder, where the datasheet reads its wave
run_deck . "$SIGNOFF_HEADER" "$root/benches/lock.sp"
loop_cpu=$(deck_cpu .)

# Every figure is held back until the model has run as well, so that a
# failure at any step leaves none.
if ! loop_figures=$(tclsh "$root/scripts/lock.tcl" "$work/lock_wave.txt" "$n" "$SIGNOFF_VDD" "$release"); then
    echo "$loop_figures" | sed 's/^/lock: /' >&2
    exit 1
fi
model_figures=$(tclsh "$root/scripts/model.tcl" lock "$work" "$n" "$SIGNOFF_VDD")
echo "$loop_figures"
echo "$model_figures"
echo "CPU seconds: block decks $blocks_cpu, loop $loop_cpu"
