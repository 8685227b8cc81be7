# Pulkey routed design load
# Sourced by flow/sta.tcl and flow/write_sdf.tcl: PULKEY_CORNER names the corner, PULKEY_LIBERTY gives its
# Liberty file and PULKEY_RESULTS the flow's results folder.

# Read the corner
set corner $::env(PULKEY_CORNER)
set results $::env(PULKEY_RESULTS)
set ::pulkey_corner $corner
puts "corner: $corner, [file tail $::env(PULKEY_LIBERTY)]"

# Load the routed design
read_liberty $::env(PULKEY_LIBERTY)
read_db $results/6_final.odb
if {![file exists $results/6_final.spef]} {
    error "no $results/6_final.spef"
}
read_spef $results/6_final.spef
