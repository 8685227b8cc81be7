# Pulkey flow violations
# Run by flow/run.sh in openroad: counts the routed design's DRC markers, antenna violations and
# unrouted nets, and prints "violations = N".

set results $::env(PULKEY_RESULTS)
set reports $::env(PULKEY_REPORTS)

# Load the routed design
read_db $results/6_final.odb
set block [ord::get_db_block]

# Count the detailed router's DRC markers
# The last detailed_route of the flow writes this report; a missing report fails the count.
set drc_report $reports/5_route_drc.rpt
if {![file exists $drc_report]} { error "no $drc_report" }
set drc 0
set channel [open $drc_report]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*violation type:} $line]} { incr drc }
}
close $channel

# Count antenna violations
set antenna [check_antennas -report_file $reports/flow_antennas.log]

# Count unrouted signal nets
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net isSpecial]} continue
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}

# Print the counts
puts "violations: $drc DRC markers, $antenna antenna, $unrouted unrouted nets"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
