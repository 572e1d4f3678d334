#!/usr/bin/env bash
# Model bench: block figures at one corner and the model at every N
set -euo pipefail

bench=model
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/scripts/run_deck.sh"

run_blocks filter pfd pump vco divider mismatch

# noise at the lock point of the noise estimate's N on this corner's own curve
noise_level=$(tclsh "$root/scripts/model.tcl" level "$work")
run_deck noise "$SIGNOFF_HEADER" "$root/benches/model_noise.sp" "s/^\.param vlock = .*/.param vlock = $noise_level/"
block_folders+=(noise)

tclsh "$root/scripts/model.tcl" figures "$work" "$SIGNOFF_VDD"
echo "CPU seconds: block decks $(deck_cpu "${block_folders[@]}")"
