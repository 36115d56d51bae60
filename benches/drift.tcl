# supply and temperature drift after calibration: the macro in test mode at the worst pair of the
# calsweep record, the code calibrated at one extreme forced at the other (benches/macro.tcl drift)
# usage (as a signoff command bench): tclsh benches/drift.tcl [record]
set root [pwd]
source [file join $root scripts sweep_figures.tcl]
source [file join $root scripts deck.tcl]
set record [expr {[llength $argv] ? [lindex $argv 0] : [file join $root doc records calsweep_drift.csv]}]

if {[catch {deck::need SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} values]} {
    puts stderr "drift: $values"
    exit 2
}
lassign $values process vdd temp
if {[catch {sweep::recorded_worst $record} pair]} {
    puts stderr "drift: $pair"
    exit 1
}
# the run must stand where the record's worst pair reads: the bench's corner and at name it
set here "$process at $vdd V, $temp C"
set there "[dict get $pair process] at [dict get $pair to_vdd] V, [dict get $pair to_temp] C"
if {$process ne [dict get $pair process] || $vdd != [dict get $pair to_vdd] || $temp != [dict get $pair to_temp]} {
    puts stderr "drift: the run is at $here, the worst pair of $record reads at $there"
    exit 1
}
puts stderr "drift: code [dict get $pair code], calibrated at [dict get $pair from_vdd] V, [dict get $pair from_temp] C, read at $there"
if {[catch {exec tclsh [file join $root benches macro.tcl] drift [dict get $pair code] >@ stdout 2>@ stderr}]} {
    exit 1
}
