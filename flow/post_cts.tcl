# Pulkey post-CTS repair
# Sourced by the stock CTS step (POST_CTS_TCL) with SKIP_CTS_REPAIR_TIMING=1. Takes the loop's flops
# and done_n's logic pins off the clock trees, repairs setup and hold, then holds sen's rise behind
# every mkey pin (design review C2).

# Enable the logic's done_n pins again
if {[info exists ::pulkey_disabled_pins]} {
    unset_disable_timing $::pulkey_disabled_pins
}
set block [ord::get_db_block]

# Collect the loads below a net through the tree's buffers
# The tree builder's dummy loads (clkload*) are left out.
proc pulkey_tree_loads {net} {
    set loads {}
    foreach iterm [$net getITerms] {
        if {![$iterm isInputSignal]} continue
        set inst [$iterm getInst]
        if {[string match "clkload*" [$inst getName]]} continue
        if {[string match "clkbuf_*" [$inst getName]]} {
            foreach output [$inst getITerms] {
                if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
                    lappend loads {*}[pulkey_tree_loads [$output getNet]]
                }
            }
        } else {
            lappend loads $iterm
        }
    }
    return $loads
}

# Find one flop by a pattern of its name
proc pulkey_flop {block pattern} {
    set found {}
    foreach inst [$block getInsts] {
        if {[string match $pattern [$inst getName]]} { lappend found $inst }
    }
    if {[llength $found] != 1} { error "post_cts: [llength $found] flops match $pattern" }
    return [lindex $found 0]
}

# Move pins onto a port's own net
proc pulkey_move {iterms net} {
    foreach iterm $iterms {
        if {[$iterm getNet] eq $net} continue
        puts "post_cts: [[$iterm getInst] getName]/[[$iterm getMTerm] getName] onto [$net getName]"
        $iterm disconnect
        $iterm connect $net
    }
}

# Remove tree buffers left without loads
# Their dummy loads go with them.
proc pulkey_prune {block} {
    set removed 1
    while {$removed} {
        set removed 0
        foreach inst [$block getInsts] {
            if {![string match "clkbuf_*" [$inst getName]]} continue
            set dummies {}
            set used 0
            foreach iterm [$inst getITerms] {
                if {![$iterm isOutputSignal] || [$iterm getNet] eq "NULL"} continue
                foreach load [[$iterm getNet] getITerms] {
                    if {[$load getInst] eq $inst} continue
                    if {[string match "clkload*" [[$load getInst] getName]]} {
                        lappend dummies [$load getInst]
                    } else {
                        set used 1
                    }
                }
            }
            if {!$used} {
                puts "post_cts: remove [$inst getName] and [llength $dummies] dummy loads"
                foreach dummy $dummies { odb::dbInst_destroy $dummy }
                odb::dbInst_destroy $inst
                set removed 1
            }
        }
    }
}

# Take the loop's pins off the trees (design review F7)
# The tree builder balances every sink, about 0.8 ns after the clk port and 0.6 ns after done_n's
# port at the slow corner, and hangs the logic that takes done_n as data below its buffers. The
# loop's done_n paths start at done_phase, at cb's copy of it and at that logic, which all move onto
# done_n's port net; the capture flops of match_n stay on the tree. request_phase moves onto the clk
# port's net: sen then waits on the key slot flops, whose mkey paths are shorter than the path
# through request_phase's sixteen selects, and the ready part pays for the earlier clock.
set done_net [[$block findBTerm done_n] getNet]
set done_pins {}
foreach iterm [pulkey_tree_loads $done_net] {
    if {[[$iterm getMTerm] getSigType] ne "CLOCK"} { lappend done_pins $iterm }
}
foreach pattern {{done_phase$*} {cb_phase/*}} {
    lappend done_pins [[pulkey_flop $block $pattern] findITerm CLK_N]
}
pulkey_move $done_pins $done_net
pulkey_move [list [[pulkey_flop $block {request_phase$*}] findITerm CLK]] [[$block findBTerm clk] getNet]
pulkey_prune $block

# Read the SDC against the built tree
set ::clock_tree_built 1
source $::env(PULKEY_SDC)

# Repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# Delay sen behind mkey (design review C2)
# mkey and sen both follow the clk edge that launches a search: mkey through the key slots' selects,
# sen through its own select from request_phase. Buffers on request_phase's way into sen's select
# hold sen's rise back until the C2 check has key_sen_margin at the slow and fast corners. Only the
# rise moves, as sen falls through done_phase. A long delay cell closes most of the gap and single
# buffers trim the rest; each costs about three times as much at the slow corner as at the fast one.
set key_sen_margin 0.10
set key_sen_long sky130_fd_sc_hd__clkdlybuf4s50_1
set key_sen_short sky130_fd_sc_hd__buf_1
set key_sen_limit 16

# Step back over buffers to a net's driving pin
proc pulkey_source_pin {net} {
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { return "" }
    set cell [get_cells -of_objects $driver]
    if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
        set input [get_pins -of_objects $cell -filter "direction == input"]
        return [pulkey_source_pin [get_nets -of_objects $input]]
    }
    return $driver
}

# Find sen's select and its request_phase pin
set sen_driver [pulkey_source_pin [get_nets [[[$block findBTerm sen] getNet] getName]]]
if {$sen_driver eq ""} { error "post_cts: no driver found for sen" }
set sen_gate [get_cells -of_objects $sen_driver]
set phase_pin ""
foreach input [get_pins -of_objects $sen_gate -filter "direction == input"] {
    set source [pulkey_source_pin [get_nets -of_objects $input]]
    if {$source ne "" && [string match "request_phase*" [get_full_name [get_cells -of_objects $source]]]} {
        set phase_pin $input
    }
}
if {$phase_pin eq ""} { error "post_cts: sen's gate [get_full_name $sen_gate] has no request_phase input" }
puts "post_cts: sen's gate is [get_full_name $sen_gate], request_phase enters at [get_full_name $phase_pin]"

# Take the worst C2 slack over both corners
proc pulkey_key_sen_slack {} {
    set worst 1e9
    foreach scene [sta::scenes] {
        set paths [find_timing_paths -to [get_ports {mkey[*]}] -path_delay max -scenes [list $scene] \
            -sort_by_slack -group_path_count 1]
        if {![llength $paths]} { error "post_cts: no mkey path in scene [$scene name]" }
        set worst [expr {min($worst, [get_property [lindex $paths 0] slack])}]
    }
    return $worst
}

# Insert buffers until both corners have the margin
set gate_name [get_full_name $sen_gate]
set pin_name [get_full_name $phase_pin]
set location [[sta::sta_to_db_inst $sen_gate] getLocation]
set dbu [$block getDbUnitsPerMicron]
set place_at [list [expr {[lindex $location 0] / double($dbu)}] [expr {[lindex $location 1] / double($dbu)}]]
set delay_cells {}
set slack [pulkey_key_sen_slack]
puts [format "post_cts: mkey against sen %.4f ns before the delay" $slack]
while {$slack < $key_sen_margin} {
    if {[llength $delay_cells] >= $key_sen_limit} {
        error "post_cts: $key_sen_limit buffers leave mkey against sen at $slack ns"
    }
    set net [get_nets -of_objects [get_pins $pin_name]]
    set cell [expr {$key_sen_margin - $slack > 0.3 ? $key_sen_long : $key_sen_short}]
    set buffer [insert_buffer -buffer_cell $cell -net [get_full_name $net] -load_pins [list $pin_name] \
        -location $place_at -buffer_name key_sen_delay -net_name key_sen_net]
    lappend delay_cells [get_full_name $buffer]
    estimate_parasitics -placement
    set slack [pulkey_key_sen_slack]
}
puts [format "post_cts: %d delay buffers before sen, mkey against sen %.4f ns" [llength $delay_cells] $slack]

# Keep the delay from later repair
# The repair after global routing chases sen's loop budget and would take the buffers out again.
set_dont_touch [get_cells [concat $delay_cells [list $gate_name]]]

# Legalise the repaired cells
detailed_placement
