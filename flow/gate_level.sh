#!/usr/bin/env bash
# Pulkey gate-level run
# Runs after flow/run.sh's stock flow: writes the routed sequencer's SDF and netlist at the slow and
# fast corners (flow/write_sdf.tcl), then runs flow/gate_tb.sv in Icarus with the kit's cell models,
# the corner's SDF and the real-number model at the matching macro corner, and prints the figures.
# A figure that cannot be computed fails the run; none prints as zero by default.
set -euo pipefail

# Locate the project
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
results="${PULKEY_RESULTS:-$root/build/flow/results/sky130hd/pulkey_seq/base}"
work="${GATE_WORK:-$root/build/gate}"
threads="${FLOW_THREADS:-2}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
liberty_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
mkdir -p "$work"

# Check the tools and inputs
for tool in openroad iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "gate: FAIL, $tool is missing"; exit 1; }
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [[ -s "$file" ]] || { echo "gate: FAIL, no $file (run flow/run.sh first)"; exit 1; }
done

# Pair each flow corner with the macro's
# The slow Liberty (ss_n40C_1v60) meets the model at ss_cold, the fast one (ff_n40C_1v95) at ff_hot.
# The last field is the key lag that the macro takes after sen at that corner, from the skew bench
# (the same figures as the SDC's key_holdback); the model flags a key that moves later.
corners=("slow sky130_fd_sc_hd__ss_n40C_1v60 ss_cold 0.93" "fast sky130_fd_sc_hd__ff_n40C_1v95 ff_hot 0.40")

# Read one figure from a log
# A missing or repeated figure fails the run.
read_figure() {
    local name=$1 log=$2 values
    values=$(grep -E "^$name = " "$log" | awk '{print $3}')
    if [[ $(wc -w <<<"$values") -ne 1 ]]; then
        echo "gate: FAIL, $name is missing from $log" >&2
        return 1
    fi
    echo "$values"
}

status=0
total_late=0
total_errors=0
total_searches=0
total_failed=0
declare -A headroom largest own
for entry in "${corners[@]}"; do
    read -r corner liberty macro_corner key_holdback <<<"$entry"
    params="$root/model/pulkey_model_params_$macro_corner.svh"
    [[ -s "$params" ]] || { echo "gate: FAIL, no $params (make model_corners)"; exit 1; }

    # Write the corner's SDF and netlist
    echo "gate: write SDF at $corner ($liberty)"
    sdf="$work/$corner.sdf"
    netlist="$work/$corner.v"
    if ! PULKEY_CORNER=$corner PULKEY_LIBERTY="$liberty_dir/$liberty.lib" PULKEY_RESULTS="$results" \
        PULKEY_SDC="$root/flow/constraint.sdc" PULKEY_SDF="$sdf" PULKEY_NETLIST="$netlist" \
        openroad -no_init -no_splash -threads "$threads" -exit flow/write_sdf.tcl >"$work/sdf_$corner.log" 2>&1; then
        tail -n 20 "$work/sdf_$corner.log"
        echo "gate: FAIL in flow/write_sdf.tcl at $corner (see $work/sdf_$corner.log)"
        exit 1
    fi
    grep -E '^(renamed_instances|sdf_)' "$work/sdf_$corner.log" | sed "s/^/gate: $corner: /"

    # Give the model the macro corner's parameters
    # The model includes pulkey_model_params.svh by name; a folder of the corner's own, searched
    # before model/, holds a copy of the corner's file under that name.
    mkdir -p "$work/params_$macro_corner"
    cp "$params" "$work/params_$macro_corner/pulkey_model_params.svh"

    # Check the index port
    defines=()
    if grep -qE '^\s*output\s+\[3:0\]\s+index\s*;' "$netlist"; then
        defines+=(-DPULKEY_INDEX)
        echo "gate: $corner: the netlist has index[3:0]; the bench checks it"
    else
        echo "gate: $corner: the netlist has no index port; the bench checks match, hit, valid and late"
    fi

    # Compile the bench
    # -gspecify keeps the cells' path delays, -ginterconnect the wire delays, and -Tmax takes the
    # SDF's max column. -s names the root, so the kit's uncompilable unused cells are never elaborated.
    echo "gate: compile at $corner"
    if ! iverilog -g2012 -gspecify -ginterconnect -Tmax "${defines[@]}" -I "$work/params_$macro_corner" -I model \
        -s gate_tb -o "$work/gate_$corner.vvp" flow/gate_tb.sv model/pulkey_model.sv "$netlist" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >"$work/compile_$corner.log" 2>&1; then
        grep -v "Timing checks are not supported" "$work/compile_$corner.log" | tail -n 20
        echo "gate: FAIL, the bench did not compile at $corner (see $work/compile_$corner.log)"
        exit 1
    fi

    # Run it
    echo "gate: run at $corner with the model at $macro_corner"
    log="$work/gate_$corner.log"
    start=$(date +%s)
    if ! vvp -n "$work/gate_$corner.vvp" +sdf="$sdf" +corner="$corner" +key_holdback="$key_holdback" >"$log" 2>"$work/gate_${corner}_stderr.log"; then
        tail -n 20 "$log"
        echo "gate: FAIL, the bench crashed at $corner (see $log)"
        exit 1
    fi
    grep -E '^(gate |  FAIL|pulkey_model:)' "$log" | sed "s/^/gate: /"
    echo "gate: $corner ran in $(( $(date +%s) - start )) s"

    # Account for the SDF entries
    # Icarus cannot put a wire delay on a net that is a port of the annotated module, so those
    # entries fail; any other failure stops the run.
    iopaths=$(grep -c '(IOPATH ' "$sdf" || true)
    interconnects=$(grep -c '(INTERCONNECT ' "$sdf" || true)
    checks=$(grep -c 'TIMINGCHECK not supported' "$log" || true)
    if ! awk -v sdf="$sdf" '
        BEGIN {
            # Mark the drivers of port nets: a pin name has a dot, a port name none
            while ((getline line < sdf) > 0) {
                text[++count] = line
                split(line, word, " ")
                if (word[1] == "(INTERCONNECT" && index(word[3], ".") == 0) port_net[word[2]] = 1
            }
        }
        /^SDF ERROR: / {
            if (match($0, /\.sdf:[0-9]+: Could not find intermodpath!$/)) {
                number = substr($0, RSTART + 5) + 0
                split(text[number], word, " ")
                if (word[1] == "(INTERCONNECT" && (index(word[2], ".") == 0 || word[2] in port_net)) {
                    failed++
                    value = word[4]; gsub(/[()]/, "", value); split(value, part, ":")
                    if (part[3] + 0 > widest) widest = part[3] + 0
                    next
                }
            }
            print "gate: unexpected: " $0; other++
        }
        /^SDF WARNING: / && !/TIMINGCHECK not supported\.$/ { print "gate: unexpected: " $0; other++ }
        END {
            printf "failed = %d\nwidest = %.4f\n", failed, widest
            exit other > 0
        }' "$log" >"$work/sdf_failed_$corner.txt"; then
        cat "$work/sdf_failed_$corner.txt"
        echo "gate: FAIL, SDF entries that Icarus could not apply at $corner (see $log)"
        exit 1
    fi
    failed=$(read_figure failed "$work/sdf_failed_$corner.txt")
    widest=$(read_figure widest "$work/sdf_failed_$corner.txt")

    # Check that Icarus's own errors are the same port wires
    stderr="$work/gate_${corner}_stderr.log"
    if grep -vqE '^(VPI error: Could not insert intermodpath!|Error: Could not find net\..*|'$'\t''port[12] = .*)$' "$stderr"; then
        grep -vE '^(VPI error: Could not insert intermodpath!|Error: Could not find net\..*|'$'\t''port[12] = .*)$' "$stderr" | head
        echo "gate: FAIL, unexpected errors from Icarus at $corner (see $stderr)"
        exit 1
    fi
    if (( $(grep -c 'Could not insert intermodpath' "$stderr" || true) != failed )); then
        echo "gate: FAIL, Icarus's errors at $corner do not match the SDF entries it reported"
        exit 1
    fi
    if (( iopaths == 0 || interconnects == 0 )); then
        echo "gate: FAIL, the SDF at $corner has no path or wire delays"
        exit 1
    fi
    echo "gate: $corner: SDF applied $iopaths of $iopaths cell paths and $(( interconnects - failed )) of" \
         "$interconnects wires; $failed wires of port nets not applied (largest $widest ns);" \
         "$checks timing checks not supported"
    total_failed=$(( total_failed + failed ))

    # Check that the model ran at the macro corner's parameters
    timer_file=$(sed -n 's/^parameter real TIMER_NS *= *\([0-9.]*\),.*/\1/p' "$params")
    timer_run=$(read_figure timer_ns "$log") || { status=1; continue; }
    if [[ "$(printf '%.4f' "$timer_file")" != "$(printf '%.4f' "$timer_run")" ]]; then
        echo "gate: FAIL, the model ran with TIMER_NS $timer_run, not $timer_file from $params"
        exit 1
    fi

    # Read the corner's figures
    for name in searches late errors model_delay_ns largest_delay_ns headroom_ns clk_to_sen_ns done_to_cb_ns; do
        value=$(read_figure "$name" "$log") || { status=1; continue; }
        printf -v "$name" '%s' "$value"
    done
    if (( status )); then continue; fi
    echo "gate: $corner: $searches searches at the model's own delay, $late late, $errors errors;" \
         "clk to sen $clk_to_sen_ns ns, done_n to cb $done_to_cb_ns ns"
    echo "gate: $corner: largest sen to done_n with no late and no wrong flag $largest_delay_ns ns," \
         "model's own $model_delay_ns ns"
    total_late=$(( total_late + late ))
    total_errors=$(( total_errors + errors ))
    total_searches=$(( total_searches + searches ))
    headroom[$corner]=$headroom_ns
    largest[$corner]=$largest_delay_ns
    own[$corner]=$model_delay_ns
done

# Print the figures
if (( status )); then
    echo "gate: FAIL, a figure is missing"
    exit 1
fi
echo "gate_searches = $total_searches"
echo "gate_late = $total_late"
echo "gate_errors = $total_errors"
echo "gate_sdf_unapplied = $total_failed"
echo "gate_model_delay_slow_ns = ${own[slow]}"
echo "gate_largest_delay_slow_ns = ${largest[slow]}"
echo "gate_headroom_slow_ns = ${headroom[slow]}"
echo "gate_model_delay_fast_ns = ${own[fast]}"
echo "gate_largest_delay_fast_ns = ${largest[fast]}"
echo "gate_headroom_fast_ns = ${headroom[fast]}"
