# Pulkey flow timing
# Run by flow/run.sh in openroad, once for each corner: PULKEY_CORNER names it, PULKEY_LIBERTY gives its
# Liberty file. Loads the routed design alone at that corner with the SDC, closes the self-timed loop
# from the routed paths and the macro's halves, and prints figures as "name = value".

# Load the routed design at the corner
source [file join [file dirname [info script]] load_routed.tcl]

# Take the worst path of one set
# A set that matches no path fails: a figure never stands for a check that did not run.
proc worst_path {what args} {
    set paths [find_timing_paths {*}$args -sort_by_slack -group_path_count 1]
    if {![llength $paths]} { error "no timed path for $what" }
    return [lindex $paths 0]
}

# Read a path's arrival at its end
proc path_arrival {what args} {
    set path [worst_path $what -path_delay max {*}$args]
    return [get_property [lindex [get_property $path points] end] arrival]
}

# Read a path's slack
proc path_slack {what args} {
    return [get_property [worst_path $what -path_delay max {*}$args] slack]
}

# Read the constraints on the built tree
set ::clock_tree_built 1
source $::env(PULKEY_SDC)

# Place sen's rise from the routed clk path
# The clock gate launches sen, so its rise depends on nothing but clk.
set sen_rise [path_arrival "clk to sen rising" -from [get_clocks clk] -rise_to [get_ports sen]]
set ::pulkey_sen_rise $sen_rise
source $::env(PULKEY_SDC)

# Place the reset's start from the routed paths
# cb rises and sen falls on the later of done_n falling and clk falling.
set done_fall [expr {$sen_rise + $rise_half}]
set cb_rise [path_arrival "done_n or clk to cb rising" -rise_to [get_ports cb]]
set sen_fall [path_arrival "done_n or clk to sen falling" -fall_to [get_ports sen]]
set reset_rise [expr {max($cb_rise, $sen_fall)}]
set clk_fall_reset [path_arrival "clk falling to cb rising" -from [get_clocks clk] -rise_to [get_ports cb]]
set done_fall_reset [path_arrival "done_n falling to cb rising" -fall_from [get_ports done_n] -rise_to [get_ports cb]]
set ::pulkey_reset_rise $reset_rise
source $::env(PULKEY_SDC)

# Bound the flags' crossing by the loop (design review H1)
# At zero loop slack the next edge comes done_n's rise path after done_n rises, so the flags have done_n's
# low width and that path.
set done_rise [expr {$reset_rise + $fall_half}]
proc gate_slack {} {
    set gates [get_pins -of_objects [gate_cells dlclkp*] -filter "direction == input"]
    return [path_slack "done_n rising to the clock gate" -rise_from [get_ports done_n] -to $gates]
}
proc ready_slack {} {
    set slack [expr {min([gate_slack], [path_slack "done_n rising to the clk flops" -rise_from [get_ports done_n] \
        -to [all_registers -clock clk -edge_triggered -data_pins]])}]
    return [expr {min($slack, [path_slack "done_n rising to the clk flops' clears" -rise_from [get_ports done_n] \
        -to [all_registers -clock clk -edge_triggered -async_pins]])}]
}
set ready_path [expr {$period - $setup_uncertainty - [ready_slack] - $done_rise}]
set ::pulkey_done_to_clk [expr {$done_rise - $done_fall + $ready_path}]
source $::env(PULKEY_SDC)

# Leave sen's and cb's budgets to the loop
# Their output delays hold the flow's repair to the budgets; here they would only compare each path with
# its own measured arrival. The loop's sum below times them.
# Each is moved a whole period later, so that the paths stay timed for the loop's figures.
set_output_delay -clock clk -max -rise [expr {-$sen_rise}] [get_ports sen]
set_output_delay -clock clk -max -fall [expr {-$reset_rise}] [get_ports sen]
set_output_delay -clock clk -max -rise [expr {-$reset_rise}] [get_ports cb]
set_output_delay -clock clk -max -fall [expr {-$sen_rise}] [get_ports cb]
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Print the corner's slacks
# Four decimals keep a miss of a few tenths of a picosecond from printing as zero.
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "corner_setup_slack_ns = %.4f" $setup]
puts [format "corner_hold_slack_ns = %.4f" $hold]

# Print each real edge of the loop (design review G2, G3)
# The loop is one sum: clk to sen rising, the macro's rise half, done_n falling (or clk falling) to cb
# rising, the macro's fall half, and done_n rising to the clock gate's latch, busy and the flight flag's
# clear with their setup, less the next edge and the uncertainty. mkey is C2's, below.
set ready_slack [ready_slack]
set gate_slack [gate_slack]
set ready_path [expr {$period - $setup_uncertainty - $ready_slack - $done_rise}]
set loop [expr {$done_rise + $ready_path + $setup_uncertainty}]
puts [format "loop: clk to sen rising %.4f ns, macro rise half %.2f ns, done_n falling at %.4f ns" \
    $sen_rise $rise_half $done_fall]
puts [format "loop: done_n falling to cb rising %.4f ns, clk falling to cb rising %.4f ns, sen falling at %.4f ns" \
    [expr {$done_fall_reset - $done_fall}] [expr {$clk_fall_reset - $period / 2}] $sen_fall]
puts [format "loop: reset starts at %.4f ns, macro fall half %.2f ns, done_n rising at %.4f ns" \
    $reset_rise $fall_half $done_rise]
puts [format "loop: done_n rising to the clk registers with setup %.4f ns (clock gate slack %.4f ns), uncertainty %.2f ns" \
    $ready_path $gate_slack $setup_uncertainty]
puts [format "loop: sum %.4f ns of %.1f ns" $loop $period]
puts [format "corner_loop_slack_ns = %.4f" [expr {$period - $loop}]]

# Give the clk high time that the loop allows (design review H2)
# Where done_n falls while clk is high, clk falling lowers sen and raises cb, so the loop grows with
# the high time.
set high_max [expr {$period - $setup_uncertainty - ($clk_fall_reset - $period / 2) - $fall_half - $ready_path}]
puts [format "corner_clk_high_max_ns = %.4f" $high_max]

# Check mkey against sen (design review C2)
# mkey must settle within the timer's hold-back after sen rises at the next edge; a key that waits on
# done_n follows the key gate. The latest done_n that still launches rises the clock gate's slack and the
# uncertainty after done_n's own arrival, and its key comes that much later. The line also gives the
# margin against sen itself, without the hold-back.
set key_sen [path_slack "mkey against sen" -to [get_ports {mkey[*]}]]
set key_sen_done [path_slack "mkey against sen after done_n" -rise_from [get_ports done_n] -to [get_ports {mkey[*]}]]
set key_sen_latest [expr {min($key_sen, $key_sen_done - $gate_slack - $setup_uncertainty)}]
puts [format "c2: mkey against the hold-back %.4f ns, after done_n %.4f ns, at the latest done_n that still launches %.4f ns (%.4f ns against sen itself)" \
    $key_sen $key_sen_done $key_sen_latest [expr {$key_sen_latest - $key_holdback}]]
puts [format "corner_key_sen_slack_ns = %.4f" $key_sen_latest]

# Time the flags' crossing into clk (design review H1)
set crossing [path_slack "captured flags to the clk registers" -from [all_registers -clock done_n -clock_pins] \
    -to [all_registers -clock clk -data_pins]]
puts [format "corner_crossing_slack_ns = %.4f (bound %.4f ns: done_n low %.4f ns and its rise path)" \
    $crossing $::pulkey_done_to_clk [expr {$done_rise - $done_fall}]]
