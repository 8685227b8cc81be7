# Pulkey routed SDF
# Run by flow/gate_level.sh in openroad, once for each corner, after flow/run.sh: PULKEY_CORNER names
# the corner, PULKEY_LIBERTY gives its Liberty file, PULKEY_SDF and PULKEY_NETLIST the files to write.
# Loads the routed design as flow/sta.tcl does (6_final.odb, 6_final.spef and the SDC at one corner)
# and writes its cell and wire delays as SDF, with the netlist that the SDF's names belong to.

# Load the routed design at the corner
source [file join [file dirname [info script]] load_routed.tcl]

# Read the constraints on the built tree
# The SDC gives the input slews and output loads that the delays depend on.
set ::clock_tree_built 1
source $::env(PULKEY_SDC)

# Rename the instances that Icarus cannot find
# Icarus's SDF reader splits an instance name at every dot or slash, even an escaped one, so the
# kept hierarchy's flattened names (key_pick[0].bit_select/_0_) would get no delays. The parasitics
# are already on the pins, so the names change after read_spef.
set renamed 0
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {![regexp {[^A-Za-z0-9_]} $name]} { continue }
    set plain [regsub -all {[^A-Za-z0-9_]} $name _]
    set base $plain
    set suffix 0
    while {[[ord::get_db_block] findInst $plain] ne "NULL"} {
        set plain ${base}_[incr suffix]
    }
    if {![$inst rename $plain]} { error "could not rename $name" }
    incr renamed
}
puts "renamed_instances = $renamed"

# Write the netlist
# Cells with no signal pin (taps, fill, decaps) go, as in the flow's 6_final.v.
set physical [list]
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set signal 0
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} { set signal 1 }
        }
        if {!$signal} { lappend physical [$master getName] }
    }
}
write_verilog -remove_cells $physical $::env(PULKEY_NETLIST)

# Write the delays
# The derate of the SDC applies to timing checks in STA, not to the SDF; the file holds the
# corner's own min and max delays, and the bench takes the max.
write_sdf -divider . -digits 4 -no_timestamp -no_version $::env(PULKEY_SDF)
if {![file exists $::env(PULKEY_SDF)] || [file size $::env(PULKEY_SDF)] == 0} {
    error "write_sdf wrote nothing"
}

# Count the entries
set handle [open $::env(PULKEY_SDF)]
set text [read $handle]
close $handle
puts "sdf_cells = [regexp -all {\(CELL\s} $text]"
puts "sdf_iopaths = [regexp -all {\(IOPATH\s} $text]"
puts "sdf_interconnects = [regexp -all {\(INTERCONNECT\s} $text]"
