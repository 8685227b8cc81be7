# Pulkey post-CTS repair
# Sourced by the stock CTS step (POST_CTS_TCL) with SKIP_CTS_REPAIR_TIMING=1.

# Enable the logic's done_n pins again
if {[info exists ::pulkey_disabled_pins]} {
    unset_disable_timing $::pulkey_disabled_pins
}

# Read the SDC against the built tree
set ::clock_tree_built 1
source $::env(PULKEY_SDC)

# Repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
