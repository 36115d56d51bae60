# scripts/netnames.tcl: the storage-node spelling of the schematic and the extracted column
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netnames.tcl]
source [file join $root tests write_case.tcl]

set level ".subckt column WL0 BL_unused PRE_B VDD VSS\nx0 BL BLB WL0 VDD VSS bitcell\nx1 BL BLB WL1 VDD VSS\n+ bitcell\nxsa BL BLB SAE ISO SO SOB VDD VSS sense_amp\n.ends column\n"
set extracted ".subckt column WL0 PRE_B VDD VSS\nX0 x0_q x0_qb WL0 VSS sky130_fd_pr__nfet_01v8 w=0.82 l=0.15\nC1 x0_q VSS 0.2f\n.ends\n"

test netnames-1 "the schematic level instantiates bitcells: hierarchical names" -body {
    set style [netnames::column_style [write_case netnames_level.spice "* cells\n$level"]]
    list $style [netnames::storage $style xm.xcore.xcol15 15 q] [netnames::storage $style xc.xcol0 7 qb]
} -result {hierarchical xm.xcore.xcol15.x15.q xc.xcol0.x7.qb}

test netnames-2 "the extraction is flat: labels joined with an underscore" -body {
    set style [netnames::column_style [write_case netnames_flat.spice "* cells\n$extracted"]]
    list $style [netnames::storage $style xm.xcore.xcol15 15 q] [netnames::storage $style xc.xcol3 0 qb]
} -result {flat xm.xcore.xcol15.x15_q xc.xcol3.x0_qb}

test netnames-3 "no column, a column of neither kind, and a missing file fail" -body {
    set none [catch {netnames::column_style [write_case netnames_none.spice "* cells\n.subckt bitcell BL BLB WL VDD VSS\n.ends\n"]} m1]
    set neither [catch {netnames::column_style [write_case netnames_neither.spice "* cells\n.subckt column A B\nR1 A B 1k\n.ends\n"]} m2]
    set missing [catch {netnames::column_style [file join $case::folder no_such_netlist.spice]} m3]
    list $none [string match "*no .subckt column*" $m1] $neither [string match "*neither*" $m2] $missing [string match "*can't read*" $m3]
} -result {1 1 1 1 1 1}

test netnames-4 "a wrong side or style fails" -body {
    list [catch {netnames::storage flat xc.xcol0 0 qq}] [catch {netnames::storage other xc.xcol0 0 q}]
} -result {1 1}

test netnames-5 "a core of both kinds: each column takes its own subcircuit's spelling" -body {
    set load [string map {".subckt column " ".subckt column_load " ".ends column" ".ends column_load"} $level]
    set netlist [write_case netnames_mixed.spice "* cells\n$load$extracted"]
    set core [write_case netnames_core.spice ".subckt sram_core WL0 VDD VSS\nxcol0 WL0 VDD VSS column_load\nxcol1 WL0\n+ VDD VSS column\n.ends\n"]
    set styles [netnames::core_styles $netlist $core]
    list [dict get $styles 0] [dict get $styles 1] [netnames::column_style $netlist column_load] [netnames::column_style $netlist]
} -result {hierarchical flat hierarchical flat}

test netnames-6 "a core without columns, a missing core and an unknown column subcircuit fail" -body {
    set netlist [write_case netnames_level_core.spice "* cells\n$level"]
    set empty [catch {netnames::core_columns [write_case netnames_core_empty.spice ".subckt sram_core A\nR1 A 0 1k\n.ends\n"]} m1]
    set missing [catch {netnames::core_columns [file join $case::folder no_such_core.spice]} m2]
    set unknown [catch {netnames::core_styles $netlist [write_case netnames_core_other.spice "xcol0 WL0 VDD VSS column_other\n"]} m3]
    list $empty [string match "*no column instances*" $m1] $missing [string match "*can't read*" $m2] $unknown [string match "*no .subckt column_other*" $m3]
} -result {1 1 1 1 1 1}

test netnames-7 "a storage node read back in either spelling, as netnames::storage writes it" -body {
    set out {}
    foreach node {xm.xcore.xcol15.x7.q xm.xcore.xcol15.x7_qb xc.xcol3.x12_q xcol0.x0.qb} {
        lassign [netnames::parse_storage $node] style column row side
        lappend out [list $style $column $row $side] [netnames::storage $style $column $row $side]
    }
    set out
} -result {{hierarchical xm.xcore.xcol15 7 q} xm.xcore.xcol15.x7.q {flat xm.xcore.xcol15 7 qb} xm.xcore.xcol15.x7_qb {flat xc.xcol3 12 q} xc.xcol3.x12_q {hierarchical xcol0 0 qb} xcol0.x0.qb}

test netnames-8 "a node that is no bitcell's storage node reads as none" -body {
    lmap node {xm.xcore.xcol15.bl xm.xcore.xla0.x xm.xcore.xcol15.x7_qq xm.xcore.xcol15.x7-q xm.xcore.xwl.x7.q xm.xcore.xcol.x7.q xm.xcore.xcol15.xa.q ""} {
        netnames::parse_storage $node
    }
} -result {{} {} {} {} {} {} {} {}}

cleanupTests
