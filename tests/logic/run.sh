#!/usr/bin/env bash
# Sequencer logic bench
set -euo pipefail

# Locate the repository and the work folder
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
sources=(model/pulkey_model.sv rtl/pulkey_seq.sv)

# Compile the benches
for bench in sequencer_tb reset_tb misuse_tb; do
    echo "logic: compile $bench"
    iverilog -g2012 -I model -I tests/logic -s "$bench" -o "$work/$bench.vvp" "tests/logic/$bench.sv" "${sources[@]}"
done

# Run each and read its failure count
# A run that crashes or prints no count fails the bench.
total=0
for bench in sequencer_tb reset_tb misuse_tb; do
    echo "logic: run $bench"
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
    count="$(sed -n 's/^[a-z]*_failures = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log" | tail -n 1)"
    if [[ -z "$count" ]]; then
        echo "logic: $bench printed no failure count" >&2
        exit 1
    fi
    echo "logic: $bench failures $count"
    total=$((total + count))
done

echo "failures = $total"
