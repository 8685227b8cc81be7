# Pulkey sequencer constraints
# Times in ns, loads in pF, as in the sky130_fd_sc_hd Liberty files.

# Pick the corner
# flow/sta.tcl sets pulkey_corner to slow, fast or fast_hot before it reads this file. The stock flow
# loads the slow and fast Liberty at once and reads this file without a corner, so it gets the slow
# figures, which are the harder ones for setup.
if {![info exists ::pulkey_corner]} { set ::pulkey_corner slow }
set slow [expr {$::pulkey_corner eq "slow"}]

# Name the cycle
set period 10.0
set setup_uncertainty 0.2
set hold_uncertainty 0.05

# Take the macro's halves of the loop from the search bench
# The matching analog corner is ss_cold for the slow Liberty and ff_hot for both fast ones. rise_half is
# the sen pin rising to done_n falling, fall_half the sen pin falling to done_n rising, with the routed
# done_n load on the pin (search bench of the CI run of 7983282, rounded up: 4.927 and 1.090 ns at ss_cold,
# 2.373 and 0.560 ns at ff_hot; capture margins 0.925 and 0.451 ns, rounded down). macro_reset_min is the
# cb pin rising to done_n rising, the soonest that match_n can move after cb rises: the design runs'
# 1.05 and 0.52 ns with the 20-stage replica, less the fall half's change with the 16-stage one (0.032 and
# 0.011 ns), rounded down.
set rise_half [expr {$slow ? 4.93 : 2.38}]
set fall_half [expr {$slow ? 1.09 : 0.57}]
set capture_margin [expr {$slow ? 0.92 : 0.45}]
set macro_reset_min [expr {$slow ? 1.01 : 0.50}]

# Budget the sequencer's parts of the loop for the flow's repair
# sen_budget is the clk edge to sen rising; reset_budget the clk edge to cb rising after done_n
# falls. flow/sta.tcl replaces both with the routed paths before it reports.
if {![info exists ::pulkey_sen_rise]} { set ::pulkey_sen_rise [expr {$slow ? 1.0 : 0.5}] }
if {![info exists ::pulkey_reset_rise]} {
    set ::pulkey_reset_rise [expr {$::pulkey_sen_rise + $rise_half + ($slow ? 0.6 : 0.3)}]
}
set done_fall_at [expr {$::pulkey_sen_rise + $rise_half}]
set done_rise_at [expr {$::pulkey_reset_rise + $fall_half}]

# Create the clocks
# clk is the cycle. done_n is a clock of its own only for the flops that capture match_n on its fall;
# where it enters logic, it is data timed against clk by the arrivals above.
create_clock -name clk -period $period [get_ports clk]
create_clock -name done_n -period $period -waveform {0 5} [get_ports done_n]
set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold $hold_uncertainty [all_clocks]

# Stop done_n's clock where it enters logic
# The tree builder ignores set_sense, so flow/pre_cts.tcl disables these pins while it runs, and
# flow/post_cts.tcl moves them onto done_n's port net.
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
# Find the logic that the gated clocks drive
# sen's and cb's gates take the launch clock as data, and mkey's selects the key gate's outputs. The tree
# builder must not follow them out through the ports, so flow/pre_cts.tcl disables these pins while it
# runs; STA times them as clk's paths. It also disables clk's way into the key gate, so that the tree
# does not balance every sink against current_key's flops behind that gate.
proc gate_cells {pattern} {
    return [get_cells -quiet -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__$pattern"]
}
set launch_logic {}
set key_clock_pins {}
foreach gate [concat [gate_cells dlclkp*] [gate_cells and4bb*] [gate_cells nand4bb*]] {
    foreach output [get_pins -of_objects $gate -filter "direction == output"] {
        lappend launch_logic {*}[clock_logic_pins [get_nets -of_objects $output]]
    }
}
foreach gate [concat [gate_cells and4bb*] [gate_cells nand4bb*]] {
    lappend key_clock_pins {*}[get_pins -of_objects $gate -filter "lib_pin_name == A_N"]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# done_n comes from done_delay's last stage, 1.68 um standard-threshold pMOS over a 0.84 um nMOS. A clkinv_1
# (1.68 um high-threshold pMOS over 0.42 um) is weaker on both edges, and stands for it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_1 -pin Y [get_ports done_n]
set_load 0.01 [all_outputs]

# Budget the user's inputs
set user_inputs [get_ports {search key[*] write addr[*] data[*] pd rst_n}]
set_input_delay -clock clk -max 2.0 $user_inputs
set_input_delay -clock clk -min 0.1 $user_inputs

# Budget the user's outputs and the plain macro controls
set clk_outputs [get_ports {match[*] hit index[*] valid late ready wl[*] wdata[*] wen hdr_weak_n hdr_main_n iso}]
set_output_delay -clock clk -max 2.0 $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# Place done_n's edges in the cycle (design review G3)
# done_n falls rise_half after sen rises, and rises fall_half after cb rises. Its rise reaches the
# clock gate's latch, busy and the flight flag's clear before the next edge: that setup is the loop.
set_input_delay -clock clk -max -fall $done_fall_at [get_ports done_n]
set_input_delay -clock clk -max -rise $done_rise_at [get_ports done_n]
set_input_delay -clock clk -min -fall $done_fall_at [get_ports done_n]
set_input_delay -clock clk -min -rise $done_rise_at [get_ports done_n]
# done_n's own clock edge through its port is the capture clock, not data: the arrivals above stand for it.
set_false_path -from [get_clocks done_n] -through [get_ports done_n]

# Hold sen and cb to their parts of the loop
# sen rises from the clk edge through the clock gate; cb rises after done_n falls, or after clk falls
# where done_n fell while clk was high. cb falls with sen's rise, long before the timer column raises
# the chain heads.
set_output_delay -clock clk -max -rise [expr {$period - $::pulkey_sen_rise}] [get_ports sen]
set_output_delay -clock clk -max -fall [expr {$period - $::pulkey_reset_rise}] [get_ports sen]
set_output_delay -clock clk -max -rise [expr {$period - $::pulkey_reset_rise}] [get_ports cb]
set_output_delay -clock clk -max -fall [expr {$period - $::pulkey_sen_rise - 0.3}] [get_ports cb]
set_output_delay -clock clk -min 0.0 [get_ports {sen cb}]

# Capture match_n on the falling done_n (design review F1)
# Launched by the fall before, match_n arrives capture_margin ahead of the next fall.
set_input_delay -clock done_n -clock_fall -max [expr {$period - $capture_margin}] [get_ports {match_n[*]}]
# Hold match_n until cb resets the array
# match_n moves no sooner than the sequencer's shortest done_n-to-cb path plus the macro's shortest
# reset. Before the tree the clocks are ideal and the macro's part alone is kept.
set match_hold $macro_reset_min
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set cb_paths [find_timing_paths -fall_from [get_ports done_n] -rise_to [get_ports cb] -path_delay min]
    if {![llength $cb_paths]} { error "no done_n to cb path for the hold of match_n" }
    set cb_arrival [get_property [lindex [get_property [lindex $cb_paths 0] points] end] arrival]
    set match_hold [expr {$cb_arrival - $done_fall_at + $macro_reset_min}]
}
set_input_delay -clock done_n -clock_fall -min $match_hold [get_ports {match_n[*]}]

# Let done_n open the key gate late
# The key gate ANDs the low clk with done_n, the flight flag and the search request. done_n may rise at
# any time while clk is low and open it then, which a clock gating check would flag; the key it lets
# through is timed against sen below. The synthesis step's reader has no gating checks to disable.
if {[llength [info commands set_disable_clock_gating_check]]} {
    foreach gate [concat [gate_cells and4bb*] [gate_cells nand4bb*]] {
        set_disable_clock_gating_check $gate
    }
}

# Hold every mkey bit ahead of the chain heads (design review C2)
# mkey follows the key while the key gate is open, so a key that waits on done_n must settle before the
# timer column raises the chain heads. The timer column's driver is a copy of a search-line driver, so a
# key may trail sen by the timer's hold-back: the skew bench found no false match with the key 0.93 ns
# after sen at ss_cold and 0.40 ns at ff_hot (design runs of d744fee's benches; the next steps, 1.54 and
# 0.50 ns, gave false matches).
# flow/sta.tcl also gives the margin at the latest done_n that still launches.
set key_holdback [expr {$slow ? 0.93 : 0.40}]
set_output_delay -clock clk -max [expr {-$::pulkey_sen_rise - $key_holdback}] [get_ports {mkey[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {mkey[*]}]

# Leave current_key's way to mkey out
# current_key takes the key as the key gate opens, while the open select already drives that key onto
# mkey, and holds it once the gate closes: through the consensus and closed terms it never moves mkey.
set_false_path -from [get_cells -quiet {current_key*}] -to [get_ports {mkey[*]}]

# Bound the crossings between clk and done_n (design review H1)
# request_phase reaches done_phase before done_n falls, rise_half after sen rises. The captured flags
# reach the clk registers before the next edge: done_n's low width and its rise path to the clock gate,
# which the loop leaves at the least. The clock trees' latencies count on both sides.
set launch_to_done $rise_half
set done_to_clk [expr {$done_rise_at - $done_fall_at + ($slow ? 0.6 : 0.3)}]
if {[info exists ::pulkey_done_to_clk]} { set done_to_clk $::pulkey_done_to_clk }
set_max_delay $launch_to_done -from [all_registers -clock clk -clock_pins] -to [all_registers -clock done_n -data_pins]
set_false_path -hold -from [all_registers -clock clk -clock_pins] -to [all_registers -clock done_n -data_pins]
set_max_delay $done_to_clk -from [all_registers -clock done_n -clock_pins] -to [all_registers -clock clk -data_pins]
set_false_path -hold -from [all_registers -clock done_n -clock_pins] -to [all_registers -clock clk -data_pins]
# The macro is powered down through reset, so done_n does not fall while rst_n rises.
set_false_path -from [get_ports rst_n] -to [all_registers -clock done_n]

# Declare the edges that never happen (design review G2)
# sen and cb are one AND-OR and its complement: clk rising only raises sen, clk falling only lowers it.
# done_n rising cannot raise sen, because the flight flag is cleared while done_n is low; the clear's
# own timing is the flight flag's recovery and pulse checks.
set_false_path -rise_from [get_ports done_n] -rise_to [get_ports sen]
set_false_path -rise_from [get_ports done_n] -fall_to [get_ports cb]
# The flight flag rises after the gated clock already holds sen high; flow/sta.tcl checks that it does
# so within the shortest clk high time.
set_false_path -through [get_pins -hierarchical flight_flag/*] -to [get_ports {sen cb}]
