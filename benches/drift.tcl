# supply and temperature drift after calibration: the macro in test mode at the worst pair of the
# calsweep record, the code calibrated at one extreme forced at the other (benches/macro.tcl drift)
# usage (as a signoff command bench): tclsh benches/drift.tcl [record]
set root [pwd]
source [file join $root scripts sweep_figures.tcl]
set record [expr {[llength $argv] ? [lindex $argv 0] : [file join $root doc records calsweep_drift.csv]}]

foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "drift: $name is not set (run through signoff)"
        exit 2
    }
}
if {[catch {sweep::recorded_worst $record} pair]} {
    puts stderr "drift: $pair"
    exit 1
}
# the run must stand where the record's worst pair reads: the bench's corner and at name it
set here "$env(SIGNOFF_PROCESS) at $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
set there "[dict get $pair process] at [dict get $pair to_vdd] V, [dict get $pair to_temp] C"
if {$env(SIGNOFF_PROCESS) ne [dict get $pair process] || $env(SIGNOFF_VDD) != [dict get $pair to_vdd] \
        || $env(SIGNOFF_TEMP) != [dict get $pair to_temp]} {
    puts stderr "drift: the run is at $here, the worst pair of $record reads at $there"
    exit 1
}
puts stderr "drift: code [dict get $pair code], calibrated at [dict get $pair from_vdd] V, [dict get $pair from_temp] C, read at $there"
if {[catch {exec tclsh [file join $root benches macro.tcl] drift [dict get $pair code] >@ stdout 2>@ stderr}]} {
    exit 1
}
