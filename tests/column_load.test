# scripts/column_load.tcl: the column's level with the drawn wiring lumped, for columns 0 to 14
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts column_load.tcl]
source [file join $root tests write_case.tcl]

set level "* level\n.subckt column WL0 BL_unused VDD VSS\nx0 BL BLB WL0 VDD VSS bitcell\n.ends column\n"

# an extraction with every net of column_load::nets: BL 3 fF to VSS and 1 fF to BLB, BLB 1 fF more,
# SO 2e-15 written as a plain exponent, each other net 0.5 fF
proc extraction {} {
    set cards {"C1 BL VSS 3f" "C2 BL BLB 1f" "C3 BLB VSS 1f" "C4 SO VSS 2e-15"}
    set index 5
    foreach net $column_load::nets {
        if {$net ni {BL BLB SO}} {
            lappend cards "C$index $net VSS 0.5f"
            incr index
        }
    }
    return "* extraction\n.subckt column WL0 VDD VSS\n[join $cards \n]\n.ends\n"
}

test column_load-1 "the level renamed, one capacitor a net, coupling counted on both nets" -body {
    set text [column_load::netlist [write_case column_load_level.spice $level] [write_case column_load_extracted.spice [extraction]]]
    list [regexp -line {^\.subckt column_load WL0} $text] [regexp -line {^\.ends column_load$} $text] \
        [regexp -line {^cwbl BL VSS 4.000f$} $text] [regexp -line {^cwblb BLB VSS 2.000f$} $text] \
        [regexp -line {^cwso SO VSS 2.000f$} $text] [regexp -line {^cwwl15 WL15 VSS 0.500f$} $text] \
        [regexp -all -line {^cw} $text] [regexp -line {^\.subckt column\s} $text]
} -result {1 1 1 1 1 1 25 0}

test column_load-2 "a missing level, a level without its column, and a net without capacitance fail" -body {
    set extracted [write_case column_load_extracted_again.spice [extraction]]
    set missing [catch {column_load::netlist [file join $case::folder no_such_level.spice] $extracted} m1]
    set other [catch {column_load::netlist [write_case column_load_other.spice "* other\n.subckt bitcell BL BLB\n.ends\n"] $extracted} m2]
    set nonet [catch {column_load::netlist [write_case column_load_level_again.spice $level] [write_case column_load_nonet.spice "* extraction\nC1 BL VSS 3f\n"]} m3]
    list $missing [string match "*can't read*" $m1] $other [string match "*no single .subckt column*" $m2] $nonet [string match "*no capacitance on*" $m3]
} -result {1 1 1 1 1 1}

cleanupTests
