# Pulkey sequencer constraints
# Times in ns, loads in pF, as in the sky130_fd_sc_hd Liberty files.

# Pick the corner's figures
# flow/sta.tcl sets pulkey_corner to slow or fast before it reads this file. The stock flow loads both
# corners at once and gets the smaller capture margin, which is the harder one for setup.
if {![info exists ::pulkey_corner]} { set ::pulkey_corner both }

# Name the cycle
set period 10.0

# Budget the self-timed loop (design review F7)
# The macro's part is measured by the search bench at ss_cold: sen pin rising to done_n rising again.
# The sequencer's three parts share the rest: clk to sen, done_n falling to cb, and done_n rising to
# the clk registers with their setup. flow/sta.tcl prints the loop's slack, which is the sum of the
# three paths' slacks at the slow corner.
set macro_loop 6.33
set sen_budget 1.40
set cb_budget 0.90
set ready_budget [expr {$period - $macro_loop - $sen_budget - $cb_budget}]

# Set the capture margin of match_n (design review F1)
# match_n settles this long before done_n falls at the pins: 0.90 ns at ss_cold, 0.45 ns at ff_hot.
set capture_margin [expr {$::pulkey_corner eq "slow" ? 0.90 : 0.45}]

# Create the clocks
create_clock -name clk -period $period [get_ports clk]
# The macro's done_n is a clock of its own: its falling edge, at 5 ns here, captures match_n.
create_clock -name done_n -period $period -waveform {0 5} [get_ports done_n]
set setup_uncertainty 0.2
set hold_uncertainty 0.05
# Stop done_n's clock where it enters logic as data
# done_n also feeds ready's logic. Without this, the clock spreads through that logic and the data
# paths through it are timed as clock paths. The tree builder ignores set_sense, so flow/pre_cts.tcl
# disables these pins while it runs, and flow/post_cts.tcl moves them onto done_n's port net.
proc clock_logic_pins {net} {
    set found {}
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[get_property $pin direction] ne "input"} continue
        if {[get_property $pin is_register_clock]} continue
        set cell [get_lib_cells -of_objects [get_cells -of_objects $pin]]
        if {[get_property $cell is_buffer] || [get_property $cell is_inverter]} {
            foreach output [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == output"] {
                lappend found {*}[clock_logic_pins [get_nets -of_objects $output]]
            }
        } else {
            lappend found $pin
        }
    }
    return $found
}
set done_n_logic [clock_logic_pins [get_nets done_n]]
if {[llength $done_n_logic]} {
    set_sense -type clock -stop_propagation -clocks [get_clocks done_n] $done_n_logic
}
set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold $hold_uncertainty [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Budget the user's inputs
set user_inputs [get_ports {search key[*] write addr[*] data[*] pd rst_n}]
set_input_delay -clock clk -max 2.0 $user_inputs
set_input_delay -clock clk -min 0.1 $user_inputs

# Budget the user's outputs and the plain macro controls
# mkey is also held to sen by the data check below, which binds it more tightly.
set clk_outputs [get_ports {match[*] hit valid late ready mkey[*] wl[*] wdata[*] wen hdr_weak_n hdr_main_n iso}]
set_output_delay -clock clk -max 2.0 $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# Capture match_n on the falling done_n (design review F1)
# Launched by the fall before, match_n arrives capture_margin ahead of the next fall.
set_input_delay -clock done_n -clock_fall -max [expr {$period - $capture_margin}] [get_ports {match_n[*]}]

# Time the loop's three parts (design review F7)
# sen rises from request_phase on the clk edge, and falls from done_phase on the falling done_n;
# cb does the opposite. Each output is held to the budget of its own edge.
set_output_delay -clock clk -max [expr {$period - $sen_budget}] [get_ports {sen cb}]
set_output_delay -clock clk -min 0.0 [get_ports {sen cb}]
set_output_delay -clock done_n -clock_fall -max [expr {$period - $cb_budget}] -add_delay [get_ports {sen cb}]
set_output_delay -clock done_n -clock_fall -min 0.0 -add_delay [get_ports {sen cb}]
# Each edge of sen and cb is timed against the clock that launches it, never across.
set_false_path -from [get_clocks clk] -to [get_clocks done_n] -through [get_ports {sen cb}]
set_false_path -from [get_clocks done_n] -to [get_clocks clk] -through [get_ports {sen cb}]
# Hold match_n until cb resets the array
# match_n moves no sooner than the sequencer's own shortest done_n-to-cb path plus the macro's
# shortest reset (reset_ns, 0.52 ns at ff_hot). That path starts at cb's phase flop on done_n's port
# net, ahead of the capture flops' tree, so its arrival is taken from the built design.
# Before the tree the clocks are ideal and the macro's part alone is kept.
set macro_reset_min 0.52
set match_hold $macro_reset_min
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set cb_paths [find_timing_paths -from [get_clocks done_n] -rise_to [get_ports cb] -path_delay min]
    if {![llength $cb_paths]} { error "no done_n to cb path for the hold of match_n" }
    set cb_arrival [get_property [lindex [get_property [lindex $cb_paths 0] points] end] arrival]
    # The path starts on the falling done_n at half the period.
    set match_hold [expr {$cb_arrival - $period / 2 + $macro_reset_min}]
}
set_input_delay -clock done_n -clock_fall -min $match_hold [get_ports {match_n[*]}]
# done_n rising reaches the clk registers through ready; it rises macro_loop after sen at the latest.
# It moves no sooner than 1 ns after the clk edge: an assumed bound, not a measured one.
set_input_delay -clock clk -max [expr {$period - $ready_budget}] [get_ports done_n]
set_input_delay -clock clk -min 1.0 [get_ports done_n]

# Bound the crossings between clk and done_n
# request_phase must reach done_phase and cb's copy of it before done_n falls, which is at least
# 2.37 ns after sen rises (search bench at ff_hot: delay_ns plus margin_ns); 2 ns keeps inside that.
set_max_delay 2.0 -ignore_clock_latency -from [all_registers -clock clk -clock_pins] -to [all_registers -clock done_n -data_pins]
set_false_path -hold -from [all_registers -clock clk -clock_pins] -to [all_registers -clock done_n -data_pins]
# done_phase and the captured flags move on the falling done_n and are taken at the clk edge after done_n
# rises: cb's budget, the macro's reset (reset_ns, 1.05 ns at ss_cold) and ready's budget.
set crossing_budget [expr {$cb_budget + 1.05 + $ready_budget}]
set_max_delay $crossing_budget -ignore_clock_latency -from [all_registers -clock done_n -clock_pins] -to [all_registers -clock clk -data_pins]
set_false_path -hold -from [all_registers -clock done_n -clock_pins] -to [all_registers -clock clk -data_pins]
# The macro is powered down through reset, so done_n does not fall while rst_n rises.
set_false_path -from [get_ports rst_n] -to [all_registers -clock done_n]
# done_n is data as well as a clock: its clk-timed input delay above stands for it, not its own clock edge.
set_false_path -from [get_clocks done_n] -through [get_ports done_n] -to [get_clocks clk]

# Hold every mkey bit ahead of sen (design review C2)
# A zero-cycle data check: each mkey pin must settle no later than sen rises from the same clk edge.
foreach bit [get_ports {mkey[*]}] {
    set_data_check -rise_from [get_ports sen] -to $bit -setup 0.0
}
# flow/post_cts.tcl holds sen's rise behind every mkey pin with buffers on request_phase's way into
# sen's select, which sen shares with no other output.
# sen's select is non-unate, so STA lets done_phase raise sen too; in operation its edge lowers sen.
set_false_path -from [get_clocks clk] -through [get_ports {mkey[*]}] -to [get_clocks done_n]
