#!/usr/bin/env bash
# Pulkey sequencer flow
# Takes rtl/pulkey_seq.sv through the stock OpenROAD-flow-scripts on sky130hd, then times the routed
# result at the slow and fast corners and prints the flow bench's figures.
set -euo pipefail

# Locate the project
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/sky130hd/pulkey_seq/base"
# Run on two threads; a CI sign-off may hold the other cores.
threads="${FLOW_THREADS:-2}"
mkdir -p "$work"

# Start afresh
echo "flow: clean $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow
# make lvs fails as installed, so the flow stops at the final report.
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
           FLOW_ROOT="$root" NUM_CORES="$threads")
start=$(date +%s)
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    if ! "${flow_make[@]}" "$step" >"$work/make_$step.log" 2>&1; then
        tail -n 30 "$work/make_$step.log"
        echo "flow: FAIL in $step (see $work/make_$step.log)"
        exit 1
    fi
done
echo "flow: stock flow done in $(( $(date +%s) - start )) s"

# Check the results
for file in 6_final.odb 6_final.gds 1_2_yosys.v; do
    if [[ ! -s "$results/$file" ]]; then
        echo "flow: FAIL, no $results/$file"
        exit 1
    fi
done

# Time the routed result at each corner
# The flow repaired at ss_n40C_1v60 and ff_n40C_1v95; ff_100C_1v95 is the nearest Liberty to the
# macro's ff_hot, where the capture margin of match_n was measured.
liberty_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export PULKEY_RESULTS="$results" PULKEY_REPORTS="$work/reports/sky130hd/pulkey_seq/base"
export PULKEY_SDC="$root/flow/constraint.sdc"
corners=("slow sky130_fd_sc_hd__ss_n40C_1v60" "fast sky130_fd_sc_hd__ff_n40C_1v95" "fast_hot sky130_fd_sc_hd__ff_100C_1v95")
for entry in "${corners[@]}"; do
    read -r corner liberty <<<"$entry"
    echo "flow: time at $corner ($liberty)"
    log="$work/sta_$corner.log"
    if ! PULKEY_CORNER=$corner PULKEY_LIBERTY="$liberty_dir/$liberty.lib" \
        openroad -no_init -no_splash -threads "$threads" -exit flow/sta.tcl >"$log" 2>&1; then
        tail -n 20 "$log"
        echo "flow: FAIL in flow/sta.tcl at $corner (see $log)"
        exit 1
    fi
    grep -E '^(corner_|loop|c2)' "$log" | sed "s/^/flow: $corner: /"
done

# Count the violations
echo "flow: count violations"
if ! openroad -no_init -no_splash -threads "$threads" -exit flow/violations.tcl >"$work/violations.log" 2>&1; then
    tail -n 20 "$work/violations.log"
    echo "flow: FAIL in flow/violations.tcl (see $work/violations.log)"
    exit 1
fi
grep -E '^(violations:|unrouted:)' "$work/violations.log" | sed 's/^/flow: /'

# Run the routed netlist with its delays around the model
# flow/gate_level.sh writes the SDF at the slow and fast corners and prints the gate-level figures.
echo "flow: gate-level run"
if ! GATE_WORK="$work/gate" FLOW_THREADS="$threads" bash flow/gate_level.sh >"$work/gate.log" 2>&1; then
    tail -n 20 "$work/gate.log"
    echo "flow: FAIL in flow/gate_level.sh (see $work/gate.log)"
    exit 1
fi
grep -E '^gate: (slow|fast): (SDF|[0-9]+ searches|largest)' "$work/gate.log" | sed 's/^/flow: /' || true
grep -E '^gate_[a-z_]+ = ' "$work/gate.log"

# Print the figures
# Each figure must be in its log; a missing one fails the bench rather than reading as zero.
status=0
figure() {
    local name=$1 pattern=$2
    shift 2
    local values
    values=$(grep -hE "^$pattern = " "$@" | awk '{print $3}')
    if [[ $(wc -w <<<"$values") -ne $# ]]; then
        echo "flow: FAIL, $pattern is missing from one of $*"
        status=1
        return
    fi
    echo "$name = $(tr ' ' '\n' <<<"$values" | sort -g | head -n 1)"
}
figure setup_slack_ns corner_setup_slack_ns "$work"/sta_{slow,fast,fast_hot}.log
figure hold_slack_ns corner_hold_slack_ns "$work"/sta_{slow,fast,fast_hot}.log
figure key_sen_slack_ns corner_key_sen_slack_ns "$work"/sta_{slow,fast,fast_hot}.log
figure violations violations "$work/violations.log"
figure loop_slack_ns corner_loop_slack_ns "$work"/sta_{slow,fast,fast_hot}.log
figure crossing_slack_ns corner_crossing_slack_ns "$work"/sta_{slow,fast,fast_hot}.log
figure clk_high_max_ns corner_clk_high_max_ns "$work"/sta_{slow,fast,fast_hot}.log
echo "flow: done in $(( $(date +%s) - start )) s"
exit $status
