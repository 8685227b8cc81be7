#!/usr/bin/env bash
# Sequencer build and lint
set -euo pipefail

# Locate the repository
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
source_file=rtl/pulkey_seq.sv
output_dir=build/rtl
mkdir -p "$output_dir"
liberty="${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Compile for Icarus
echo "check_seq: iverilog -> $output_dir/pulkey_seq.vvp"
iverilog -g2012 -Wall -o "$output_dir/pulkey_seq.vvp" "$source_file"

# Lint with Verilator
echo "check_seq: verilator --lint-only -Wall"
verilator --lint-only -Wall "$source_file"

# Synthesise generically
# Exactly 17 latches are meant: the clock gate's and the sixteen that hold the next key.
echo "check_seq: yosys synth"
yosys -q -l "$output_dir/synth.log" -p "read_slang $source_file; synth -flatten -top pulkey_seq; select -assert-count 17 t:\$*latch* t:\$_DLATCH*; stat" >/dev/null

# Map to sky130_fd_sc_hd
# Keep ABC off the power-management lpflow cells.
if [[ -f "$liberty" ]]; then
    echo "check_seq: yosys map to sky130_fd_sc_hd"
    yosys -q -l "$output_dir/map.log" -p "read_slang $source_file; synth -top pulkey_seq; dfflibmap -dont_use *lpflow* -liberty $liberty; abc -dont_use *lpflow* -liberty $liberty; opt_clean; select -assert-none t:\$*; stat -liberty $liberty; write_verilog -noattr $output_dir/pulkey_seq_hd.v" >/dev/null
    grep -E "Chip area|cells$" "$output_dir/map.log" | tail -n 2
else
    echo "check_seq: no sky130_fd_sc_hd liberty at $liberty"
    exit 1
fi

echo "check_seq: PASS"
