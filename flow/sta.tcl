# Pulkey flow timing and violations
# Run by flow/run.sh in openroad, once for each corner: PULKEY_CORNER names it, PULKEY_LIBERTY gives its
# Liberty file. Loads the routed design alone at that corner with the SDC, as sign-off times one
# corner at a time, and prints figures as "name = value".

# Read the corner
set corner $::env(PULKEY_CORNER)
set results $::env(PULKEY_RESULTS)
set ::pulkey_corner [expr {$corner eq "slow" ? "slow" : "fast"}]
puts "corner: $corner, [file tail $::env(PULKEY_LIBERTY)]"

# Load the routed design
read_liberty $::env(PULKEY_LIBERTY)
read_db $results/6_final.odb
if {![file exists $results/6_final.spef]} {
    error "no $results/6_final.spef"
}
read_spef $results/6_final.spef

# Read the constraints on the built tree
set ::clock_tree_built 1
source $::env(PULKEY_SDC)
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Take the worst slack of one set of paths
# A set that matches no path fails: a figure never stands for a check that did not run.
proc worst_path_slack {what args} {
    set paths [find_timing_paths {*}$args -path_delay max -sort_by_slack -group_path_count 1]
    if {![llength $paths]} { error "no timed path for $what" }
    return [get_property [lindex $paths 0] slack]
}

# Print the corner's slacks
# Four decimals keep a miss of a few tenths of a picosecond from printing as zero.
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "corner_setup_slack_ns = %.4f" $setup]
puts [format "corner_hold_slack_ns = %.4f" $hold]

# Check mkey against sen (design review C2)
# Drop mkey's port budget, which is looser, so that the data checks against sen are left.
# This comes after the corner's slacks, which include both.
unset_output_delay -clock [get_clocks clk] [get_ports {mkey[*]}]
set key_sen [worst_path_slack "mkey against sen" -to [get_ports {mkey[*]}]]
puts [format "corner_key_sen_slack_ns = %.4f" $key_sen]

# Close the self-timed loop at the slow corner (design review F7)
# Each part's slack is its budget less its delay and the setup uncertainty. The loop has one
# uncertainty, so the three slacks add up to the loop's slack plus two uncertainties.
if {$corner eq "slow"} {
    set sen_slack [worst_path_slack "clk to sen" -from [get_clocks clk] -rise_to [get_ports sen]]
    set cb_slack [worst_path_slack "done_n to cb" -from [get_clocks done_n] -rise_to [get_ports cb]]
    set ready_slack [worst_path_slack "done_n to the clk registers" \
        -rise_from [get_ports done_n] -to [all_registers -clock clk -data_pins]]
    puts [format "loop: clk to sen %.4f ns, done_n to cb %.4f ns, done_n rising to the clk registers %.4f ns" \
        [expr {$sen_budget - $sen_slack - $setup_uncertainty}] \
        [expr {$cb_budget - $cb_slack - $setup_uncertainty}] \
        [expr {$ready_budget - $ready_slack - $setup_uncertainty}]]
    puts [format "loop_slack_ns = %.4f" [expr {$sen_slack + $cb_slack + $ready_slack + 2 * $setup_uncertainty}]]
}
