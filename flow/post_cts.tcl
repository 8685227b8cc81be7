# Pulkey post-CTS repair
# Sourced by the stock CTS step (POST_CTS_TCL) with SKIP_CTS_REPAIR_TIMING=1. Takes done_n's logic
# pins off its clock tree, then repairs setup and hold.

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
        if {[string match "clkbuf_*" [$inst getName]] || [string match "delaybuf_*" [$inst getName]]} {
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
            if {![string match "clkbuf_*" [$inst getName]] && ![string match "delaybuf_*" [$inst getName]]} continue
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

# Take done_n's logic pins off its tree (design review F7)
# The tree builder balances every sink, about 0.6 ns after done_n's port at the slow corner, and hangs
# the logic that takes done_n as data below its buffers. sen's gate, the flight flag's clear, the key
# load and the launch decision all take done_n as data, so they move onto done_n's port net; the
# capture flops of match_n stay on the tree.
set done_net [[$block findBTerm done_n] getNet]
set done_pins {}
foreach iterm [pulkey_tree_loads $done_net] {
    if {[[$iterm getMTerm] getSigType] ne "CLOCK"} { lappend done_pins $iterm }
}
pulkey_move $done_pins $done_net
pulkey_prune $block

# Take the gated clocks' logic pins off their trees
# sen's and cb's gates take the clock gate's output as data, and mkey's selects the key gate's; below a
# tree buffer they would switch later.
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match "sky130_fd_sc_hd__dlclkp*" $master]} {
        set gated_net [[$inst findITerm GCLK] getNet]
    } elseif {[string match "sky130_fd_sc_hd__and4bb*" $master]} {
        set gated_net [[$inst findITerm X] getNet]
    } elseif {[string match "sky130_fd_sc_hd__nand4bb*" $master]} {
        set gated_net [[$inst findITerm Y] getNet]
    } else {
        continue
    }
    set gated_pins {}
    foreach iterm [pulkey_tree_loads $gated_net] {
        if {[[$iterm getMTerm] getSigType] ne "CLOCK"} { lappend gated_pins $iterm }
    }
    pulkey_move $gated_pins $gated_net
}
pulkey_prune $block

# Read the SDC against the built tree
set ::clock_tree_built 1
source $::env(PULKEY_SDC)

# Repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
