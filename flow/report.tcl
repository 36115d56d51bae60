# the routed controller at one corner, for flow/flow.tcl: constraints as read, slack with the
# derate, and at typical the cell usage, power and the detailed router's violations
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_CORNER FLOW_SDC_OUT CONTROLLER_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "report: $name is not set"
        exit 2
    }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
write_sdc -no_timestamp $::env(FLOW_SDC_OUT)

puts "flow-report check_setup"
check_setup -verbose
puts "flow-report slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(FLOW_CORNER) eq "typical"} {
    puts "flow-report cells"
    report_cell_usage
    puts "flow-report power"
    report_power -digits 6
    puts "flow-report route"
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category ne "NULL" && [$category getSource] eq "DRT"} {
        puts "route violations [$category getMarkerCount]"
    }
}
puts "flow-report end"
