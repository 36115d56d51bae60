package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts supply_split.tcl]

set column {* a column
.subckt column WL PRE_B SAE D Q VDD VSS
x0 BL BLB WL VDD VSS bitcell
x1 BL BLB WL
+ VDD VSS bitcell
xpre BL BLB PRE_B VDD precharge
xsa BL BLB SAE SO SOB VDD VSS sense_amp
cbl BL VSS 8.7f
.ends column}

set core {.include column.spice
.subckt core CLK WL SAE VDD VSS
xtim CLK SAE VDD VSS timing
xcol0 WL PRE_B SAE D0 Q0 VDD VSS column
xb CLK VSS VSS VDD VDD K sky130_fd_sc_hd__buf_2
.ends core}

test split-1.1 {each group's instances take its own net, and each level's supply port one per group} {
    split::rewrite [list $column $core]
} [list {* a column
.subckt column_split WL PRE_B SAE D Q vdd_array vdd_sense VSS
x0 BL BLB WL vdd_array VSS bitcell
x1 BL BLB WL vdd_array VSS bitcell
xpre BL BLB PRE_B vdd_array precharge
xsa BL BLB SAE SO SOB vdd_sense VSS sense_amp
cbl BL VSS 8.7f
.ends column_split} {.include column.spice
.subckt core_split CLK WL SAE vdd_array vdd_sense vdd_timing vdd_interface VSS
xtim CLK SAE vdd_timing VSS timing
xcol0 WL PRE_B SAE D0 Q0 vdd_array vdd_sense VSS column_split
xb CLK VSS VSS vdd_interface vdd_interface K sky130_fd_sc_hd__buf_2
.ends core_split}]

test split-1.7 {the copy renames every level, so that a level signoff also assembles (column_load) is not shadowed} {
    set texts [split::read_levels $root]
    set names {}
    foreach text [split::rewrite $texts] {
        lappend names {*}[regexp -all -inline -line -nocase {^\.subckt\s+\S+} $text]
    }
    lsort $names
} {{.subckt column_load_split} {.subckt jasper_sram_split} {.subckt sram_core_split}}

test split-1.2 {an instance of a cell in no group fails} -body {
    split::rewrite [list [string map {"xsa BL" "xnew A B VDD VSS mystery\nxsa BL"} $column] $core]
} -returnCodes error -result {split: xnew (mystery) in subcircuit column takes vdd but belongs to no group}

test split-1.3 {another element on the supply fails} -body {
    split::rewrite [list [string map {"cbl BL VSS" "cbl BL VDD"} $column] $core]
} -returnCodes error -result {split: cbl in subcircuit column touches vdd and is no subcircuit instance, so it has no group}

test split-1.4 {the supply tied to a level's signal port fails} -body {
    split::rewrite [list $column [string map {"SAE D0 Q0" "SAE VDD Q0"} $core]]
} -returnCodes error -result {split: xcol0 in subcircuit core ties vdd to port D of column, which is no supply}

test split-1.5 {a net that already has a group's name fails} -body {
    split::rewrite [list [string map {"SO SOB" "vdd_sense SOB"} $column] $core]
} -returnCodes error -result {split: subcircuit column already has a net vdd_sense}

test split-1.6 {the project's levels: every group on its own net, no instance left on vdd} {
    set texts [split::read_levels $root]
    set left 0
    foreach text [split::rewrite $texts] {
        foreach card [split::cards $text] {
            if {![regexp {^\s*\*} $card] && [regexp -nocase {(^|\s)vdd(\s|$)} $card]} {
                incr left
            }
        }
    }
    list $left [lmap group [split::used_groups [split::parse $texts] jasper_sram] {split::net $group}]
} {0 {vdd_array vdd_sense vdd_decoder vdd_delay vdd_timing vdd_latch vdd_interface}}

set deck {* bench
.include "/h/header.spice"
.include "/p/spice/jasper_sram.spice"
vdd vdd 0 1.8
vbench vbench 0 1.8
xd a_src 0 0 vbench vbench a sky130_fd_sc_hd__buf_2
xm a b VDD 0 top
.control
set num_threads=1
save v(clk) v(b) i(vdd)
tran 0.5n 100n
meas tran supply_avg avg i(vdd) from=10n to=90n
wrdata /d/waves.txt v(clk) v(b)
quit
.endc
.end}
set top [split::parse [list {.subckt leaf A Y VDD VSS
xi A VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_2
.ends leaf
.subckt top A Y VDD VSS
xl A Y VDD VSS leaf
xt A VDD VSS timing
.ends top}]]
# the deck rewrite looks for the macro's top level by name
dict set top jasper_sram [dict get $top top]
set deck [string map {" top\n" " jasper_sram\n"} $deck]

test split-2.1 {the bench copy: one source a group, the instance on them, their currents saved and written} {
    split::deck $deck $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt
} {* bench
.include "/h/header.spice"
.include "/s/jasper_sram.spice"
vdd_timing vdd_timing 0 1.8
vdd_interface vdd_interface 0 1.8
vbench vbench 0 1.8
xd a_src 0 0 vbench vbench a sky130_fd_sc_hd__buf_2
xm a b vdd_timing vdd_interface 0 jasper_sram_split
.control
set num_threads=1
save v(clk) v(b) i(vdd_timing) i(vdd_interface)
tran 0.5n 100n
meas tran supply_avg_timing avg i(vdd_timing) from=10n to=90n
meas tran supply_avg_interface avg i(vdd_interface) from=10n to=90n
wrdata /d/split_waves.txt v(clk) v(b)
wrdata /d/supply.txt v(clk) i(vdd_timing) i(vdd_interface)
quit
.endc
.end
}

test split-2.4 {the copy spells the storage nodes of every column as a level of bitcells} -body {
    set ics ".ic v(xm.xcore.xcol15.x7_q)=1.8\n.ic v(xm.xcore.xcol15.x7_qb)=0\n.ic v(xm.xcore.xcol3.x7.q)=0\n"
    set text [split::deck [string map [list "vdd vdd 0 1.8\n" "vdd vdd 0 1.8\n$ics"] $deck] $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt]
    regexp -all -inline -line {^\.ic .*$} $text
} -result {{.ic v(xm.xcore.xcol15.x7.q)=1.8} {.ic v(xm.xcore.xcol15.x7.qb)=0} {.ic v(xm.xcore.xcol3.x7.q)=0}}

test split-2.5 {two cells on a line are both respelt; other nodes, in a column or not, are left as they were} -body {
    set ics ".ic v(xm.xcore.xcol15.x12_qb)=0 v(xm.xcore.xcol15.x0_q)=1.8\n.ic v(xm.xcore.xcol15.bl)=1.8 v(xm.xcore.xla0.x)=0\n"
    set text [split::deck [string map [list "vdd vdd 0 1.8\n" "vdd vdd 0 1.8\n$ics"] $deck] $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt]
    regexp -all -inline -line {^\.ic .*$} $text
} -result {{.ic v(xm.xcore.xcol15.x12.qb)=0 v(xm.xcore.xcol15.x0.q)=1.8} {.ic v(xm.xcore.xcol15.bl)=1.8 v(xm.xcore.xla0.x)=0}}

test split-2.2 {a bench whose supply current is not saved fails} -body {
    split::deck [string map {"v(b) i(vdd)" "v(b)"} $deck] $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt
} -returnCodes error -result {split: the deck's save line has no i(vdd)}

test split-2.3 {a bench with a second supply source fails} -body {
    split::deck [string map {"vbench vbench" "vdd2 vdd"} $deck] $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt
} -returnCodes error -result {split: the deck has 2 source lines where one is expected}

test split-2.4 {a bench that names the supply elsewhere in its control block fails} -body {
    split::deck [string map {"tran 0.5n" "print v(vdd)\ntran 0.5n"} $deck] $top /s/jasper_sram.spice /d/supply.txt /d/split_waves.txt
} -returnCodes error -result {split: a control line of the deck names the supply: print v(vdd)}

# a source current rising as a ramp from 0 to -1 mA over four 8 ns cycles, sampled only at its
# ends: cycle k takes (2k + 1) pC, so 1, 3, 5 and 7 pC
set ramp [waves::read [makeFile " time i(vdd_array)\n 0 0\n 32e-9 -1e-3\n" ramp.txt]]
set edges {0 8e-9 16e-9 24e-9 32e-9}
proc ops {kinds} {
    set ops {}
    set edge 0
    foreach kind $kinds {
        lappend ops [dict create kind $kind edge $edge phase 2]
        incr edge
    }
    return $ops
}
proc picocoulombs {result} {
    list [format %.4f [expr {[dict get $result read] * 1e12}]] [format %.4f [expr {[dict get $result write] * 1e12}]] \
        [format %.4f [expr {[dict get $result current] * 1e3}]] [dict get $result reads] [dict get $result writes]
}

test split-3.1 {charge a cycle from a ramp cut inside its segments, writes first} {
    picocoulombs [split::phase_charges [waves::column $ramp time] [waves::column $ramp i(vdd_array)] $edges [ops {W R W R}]]
} {5.0000 3.0000 0.5000 2 2}

test split-3.2 {reads first: the kinds follow the operations} {
    picocoulombs [split::phase_charges [waves::column $ramp time] [waves::column $ramp i(vdd_array)] $edges [ops {R W R W}]]
} {3.0000 5.0000 0.5000 2 2}

test split-3.3 {triangular pulses of 3 and 1 mA on a fine grid, and a source that takes current back} {
    set times {}
    set values {}
    for {set step 0} {$step <= 320} {incr step} {
        set t [expr {$step * 0.1e-9}]
        set cycle [expr {min($step / 80, 3)}]
        set phase [expr {$t - $cycle * 8e-9}]
        set peak [expr {$cycle % 2 ? 3e-3 : -1e-3}]
        lappend times $t
        lappend values [expr {$phase <= 2e-9 ? $peak * (1 - abs($phase - 1e-9) / 1e-9) : 0.0}]
    }
    picocoulombs [split::phase_charges $times $values $edges [ops {W R W R}]]
} {-3.0000 1.0000 -0.1250 2 2}

test split-3.4 {a garbled table fails} -body {
    waves::read [makeFile " time i(vdd_array)\n 0 0\n 8e-9 -1e-3x\n 16e-9 0\n" garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test split-3.5 {time running backwards fails} -body {
    split::phase_charges {0 9e-9 8e-9 32e-9} {0 1 1 0} $edges [ops {W R W R}]
} -returnCodes error -result {split: time runs backwards at 8e-9}

test split-3.6 {a cycle past the end of the waveform fails} -body {
    split::phase_charges {0 30e-9} {0 -1e-3} $edges [ops {W R W R}]
} -returnCodes error -result {split: time 32e-9 lies outside the waveform}

test split-3.7 {a window with no read fails} -body {
    split::phase_charges [waves::column $ramp time] [waves::column $ramp i(vdd_array)] $edges [ops {W W}]
} -returnCodes error -result {split: phase 2 has 0 reads and 2 writes}

test split-3.8 {a table with no current of the group fails} -body {
    split::current $ramp delay
} -returnCodes error -result {split: no current of vdd_delay in the table (there are time i(vdd_array))}

# two runs of the macro bench as tables: the clock at every planned edge, reset released at the
# release edge, DONE from edge 27, and Q holding each read's value from its edge to the next
proc run_table {name {flip -1} {code 9}} {
    set ops [pattern::operations 0]
    set last [pattern::last_edge $ops]
    set text " time v(clk) v(rst_n) v(done) v(fail)"
    for {set bit 0} {$bit < 16} {incr bit} {
        append text " v(q$bit)"
    }
    foreach pin {code0 code1 code2 code3 first0 first1 first2 first3 first4} {
        append text " v($pin)"
    }
    append text \n
    set value 0
    set values [dict create]
    foreach op $ops {
        if {[dict get $op kind] eq "R"} {
            dict set values [dict get $op edge] [expr {[dict get $op edge] == $flip ? 0x0001 : 0x0000}]
        }
    }
    set times {0}
    for {set edge 0} {$edge <= $last + 1} {incr edge} {
        set t [pattern::edge_time $edge]
        lappend times [expr {$t - 0.05e-9}] [expr {$t + 0.05e-9}] [expr {$t + 3.95e-9}] [expr {$t + 4.05e-9}]
    }
    foreach t $times {
        set edge [expr {int(floor(($t - [pattern::edge_time 0]) / $pattern::period))}]
        set phase [expr {$t - [pattern::edge_time 0] - $edge * $pattern::period}]
        set clk [expr {$edge >= 0 && $phase > 0 && $phase < 4e-9 ? 1.8 : 0.0}]
        set rst [expr {$t > 1.5e-9 && $t < [pattern::edge_time $pattern::release_edge] ? 0.0 : 1.8}]
        set done [expr {$edge >= 27 ? 1.8 : 0.0}]
        if {[dict exists $values $edge]} {
            set value [dict get $values $edge]
        }
        append text " $t $clk $rst $done 0.0"
        for {set bit 0} {$bit < 16} {incr bit} {
            append text " [expr {($value >> $bit) & 1 ? 1.8 : 0.0}]"
        }
        foreach bit {0 1 2 3} {
            append text " [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]"
        }
        append text " 0.0 1.8 1.8 0.0 0.0\n"
    }
    return [waves::read [makeFile $text $name]]
}

test split-5.1 {two runs alike} {
    split::compare [run_table same_a.txt] [run_table same_b.txt] [pattern::operations 0] 1.8
} {}

test split-5.2 {one bit of one read otherwise, either run} {
    set ops [pattern::operations 0]
    set read [dict get [lindex $ops end] edge]
    list [split::compare [run_table flip_a.txt] [run_table flip_b.txt $read] $ops 1.8] \
        [split::compare [run_table flip_b.txt $read] [run_table flip_a.txt] $ops 1.8]
} {{1 bits read otherwise} {1 bits read otherwise}}

test split-5.3 {another calibrated code} {
    split::compare [run_table code_a.txt] [run_table code_b.txt -1 7] [pattern::operations 0] 1.8
} {final_code 9 against 7}

# the bench copy must simulate the cells that the macro bench lists
test split-4.1 {the split bench lists the macro bench's cells} {
    set lists {}
    foreach file {signoff/sram.toml benches/supply_split.toml} bench {macro supply_split} {
        set text [split::read_file [file join $root $file]]
        if {![regexp "\\\[\\\[bench\\\]\\\]\\s*\\nname = \"$bench\"\\n(?:\[^\\n\]*\\n)*?cell = (\\\[\[^\\n\]*\\\])" $text -> cells]} {
            error "no cell list for $bench in $file"
        }
        lappend lists $cells
    }
    expr {[lindex $lists 0] eq [lindex $lists 1] ? "same" : $lists}
} same

cleanupTests
