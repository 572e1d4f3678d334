#!/usr/bin/env bash
# Model bench: block figures at one corner and the model at every N
set -euo pipefail

bench=model
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/scripts/run_deck.sh"

run_blocks filter pfd noise pump vco mismatch
tclsh "$root/scripts/model.tcl" figures "$work" "$SIGNOFF_VDD"
echo "CPU seconds: block decks $(deck_cpu "${block_folders[@]}")"
