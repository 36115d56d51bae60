# scripts/datasheet.tcl: reading signoff's report and values, the records, the README's tables, the
# netlist's pins and the template
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts datasheet.tcl]

# a report as signoff writes it (report.json of signoff 1.6c), cut to two rows
proc report_text {} {
    return {{
 "version": "1.6c",
 "name": "sram",
 "top": null,
 "verdict": "OPEN",
 "release": false,
 "not_run": [],
 "figures": {"spec.read_access": 1.97, "spec.supply_current": 0.4392},
 "checks": {
  "spec": {
   "status": "open",
   "seconds": 4757.0,
   "items": [
    {"name": "read_access", "status": "pass", "text": "1.97 ns (at most 4) at ss_cold sample 2; 10 values from 1.1 to 1.97"},
    {"name": "supply_current", "status": "fail", "text": "0.4392 mA (at most 0.35) at tt sample 2", "pending": "three attempts recorded"},
    {"name": "model_agreement", "status": "error", "text": "the bench model is missing"}
   ],
   "figures": {"spec.read_access": {"value": 1.97, "recorded": false, "scale": null}},
   "notes": []
  }
 },
 "inputs": {"benches/macro.tcl": "00"}
}
}
}

test report-1 {a report's verdict and items, each row's state in words} -body {
    set report [datasheet::report [makeFile [report_text] report.json]]
    list [dict get $report verdict] [datasheet::state [datasheet::item $report spec read_access]] \
        [datasheet::state [datasheet::item $report spec supply_current]] \
        [datasheet::state [datasheet::item $report spec model_agreement]]
} -result {OPEN met {not met and open on the pending list} {not measured (the bench model is missing)}}

test report-2 {a missing report, text that is no JSON, a report without checks and a check without items fail} -body {
    set found [list [catch {datasheet::report [file join [temporaryDirectory] none.json]} problem] [string match "datasheet: no signoff report*" $problem]]
    foreach text [list "\{ \"name\": \"sram\", " \
            [string map {{"checks"} {"others"}} [report_text]] \
            [string map {{"items"} {"things"}} [report_text]]] {
        lappend found [catch {datasheet::report [makeFile $text report.json]} problem] [string match "datasheet: *" $problem]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test report-3 {a check that was not run and an item that is not in the report fail by name} -body {
    set report [datasheet::report [makeFile [report_text] report.json]]
    list [catch {datasheet::item $report drc column} a] $a [catch {datasheet::item $report spec read_snm} b] $b
} -result {1 {datasheet: the report of sram has no check drc (not run: )} 1 {datasheet: the report of sram has no item read_snm in spec}}

test run-1 {a report whose tracked inputs hash as the commit's files is of that commit; one that differs is named; untracked inputs are left out} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set channel [open |[list git -C $root show HEAD:Makefile] rb]
    set hash [sha2::sha256 -hex -- [read $channel]]
    close $channel
    set path [makeFile [report_text] report.json]
    set report [datasheet::report $path]
    dict set report inputs [dict create Makefile $hash build/cells/timing.spice 00]
    set same [datasheet::run_words $report $path $root]
    dict set report inputs Makefile 00
    set other [datasheet::run_words $report $path $root]
    list [regexp {^`signoff run signoff/sram.toml` \(report of [-0-9]+ [0-9:]+ UTC, on the sources of commit [0-9a-f]+\)$} $same] \
        [regexp {, on sources that differ from commit [0-9a-f]+ in Makefile\)$} $other]
} -result {1 1}

test where-1 {a corner alone, with its sample, and with conditions} -body {
    list [datasheet::where tt] [datasheet::where "ss_cold sample 2"] [datasheet::where "ss_cold temp=85.0 vdd=1.98"]
} -result {{corner tt sample 0 conditions {}} {corner ss_cold sample 2 conditions {}} {corner ss_cold sample 0 conditions {temp 85.0 vdd 1.98}}}

test where-2 {no corner, a sample with no number and a stray word fail} -body {
    lmap text {"" "tt sample" "tt sample two" "tt at 85"} {
        list [catch {datasheet::where $text} problem] [string match "datasheet: *" $problem]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

proc values_text {} {
    return "row,where,value,unit,netlist
read_access,tt sample 1,1.364,ns,schematic
read_access,tt sample 2,1.369,ns,schematic
read_access,ss_cold sample 1,1.97,ns,schematic
read_access,ss_cold sample 2,1.93,ns,schematic
read_snm,tt sample 1,512.5,mV,schematic
read_snm,tt sample 2,498.0,mV,schematic
drift_split,ss_cold temp=85.0 vdd=1.98,78.0,mV,schematic
"
}

test values-1 {the worst value of a row at each corner, largest or least, and the count of values} -body {
    set values [datasheet::values [makeFile [values_text] values.csv]]
    list [datasheet::worst $values read_access max] [datasheet::worst $values read_snm min] [datasheet::worst $values read_snm max] \
        [datasheet::worst $values drift_split min] [dict get [lindex $values end] conditions]
} -result {{{tt 1.369 ss_cold 1.97} 4} {{tt 498.0} 2} {{tt 512.5} 2} {{ss_cold 78.0} 1} {temp 85.0 vdd 1.98}}

test values-2 {the worst does not depend on the order of the samples} -body {
    set lines [split [string trim [values_text]] \n]
    set reversed [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    set values [datasheet::values [makeFile $reversed values.csv]]
    list [datasheet::worst $values read_access max] [datasheet::worst $values read_snm min]
} -result {{{ss_cold 1.97 tt 1.369} 4} {{tt 498.0} 2}}

test values-3 {a missing table, another header, a short line, a garbled or nan value, a row with no value and a bad sense fail} -body {
    set found [list [catch {datasheet::values [file join [temporaryDirectory] none.csv]}]]
    foreach text [list [string map {row,where row,place} [values_text]] \
            "[values_text]read_snm,tt sample 3,12\n" \
            "[values_text]read_snm,tt sample 3,1.2.3,mV,schematic\n" \
            "[values_text]read_snm,tt sample 3,nan,mV,schematic\n"] {
        lappend found [catch {datasheet::values [makeFile $text values.csv]} problem] [string match "datasheet: *" $problem]
    }
    set values [datasheet::values [makeFile [values_text] values.csv]]
    lappend found [catch {datasheet::worst $values write_margin min} problem] [string match "datasheet: the run has no value of the row write_margin*" $problem]
    lappend found [catch {datasheet::worst $values read_snm worst}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test extreme-1 {the corner of the largest or least value, in either order} -body {
    list [datasheet::extreme {tt 1.3 ss_cold 1.9} max] [datasheet::extreme {ss_cold 1.9 tt 1.3} max] \
        [datasheet::extreme {tt 1.3 ss_cold 1.9} min] [datasheet::extreme {ss_cold 1.9 tt 1.3} min] [catch {datasheet::extreme {} max}]
} -result {{ss_cold 1.9} {ss_cold 1.9} {tt 1.3} {tt 1.3} 1}

proc points_text {} {
    return "# generated by make calsweep (scripts/calsweep.tcl): the guard at each point, 2 of 2 points ran, 2026-12-26, commit 546a256
corner,process,vdd,temp,extreme,status,first_pass_code,cal_code,dv_cal_mv,access_ns
tt,tt,1.8,25,,ok,3,5,213.376,1.3519
tt,tt,1.62,-40,low,ok,2,4,216.091,1.56661
ss_cold,ss,1.62,-40,low,run failed: timed out,,,,
"
}

test record-1 {a record's generator, header and rows; the row at a corner's own supply and temperature} -body {
    set record [datasheet::record [makeFile [points_text] points.csv]]
    set row [datasheet::point_at $record {name tt process tt vdd 1.8 temp 25}]
    list [dict get $record source] [llength [dict get $record rows]] [dict get [lindex $row 0] cal_code] \
        [datasheet::number [lindex $row 0] access_ns]
} -result {{generated by make calsweep (scripts/calsweep.tcl): the guard at each point, 2 of 2 points ran, 2026-12-26, commit 546a256} 3 5 1.3519}

test record-2 {a record that names no generator, has no rows or a short row fails; a point that did not run, a point not in it and an empty number fail} -body {
    set found [list [catch {datasheet::record [file join [temporaryDirectory] none.csv]}]]
    set lines [split [points_text] \n]
    foreach text [list [join [lrange $lines 1 end] \n] [join [lrange $lines 0 1] \n] "[points_text]tt,tt,1.98,85\n"] {
        lappend found [catch {datasheet::record [makeFile $text points.csv]} problem] [string match "datasheet: *" $problem]
    }
    set record [datasheet::record [makeFile [points_text] points.csv]]
    lappend found [catch {datasheet::point_at $record {name ss_cold process ss vdd 1.62 temp -40}} problem] [string match "*did not run*" $problem]
    lappend found [catch {datasheet::point_at $record {name ff_hot process ff vdd 1.98 temp 85}}]
    lappend found [catch {datasheet::number [dict create dv_cal_mv ""] dv_cal_mv}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

proc readme_text {} {
    return "Some text.

| group | holds | read (pC) | write (pC) | mean current (uA) |
|---|---|---|---|---|
| array | array, precharge and write drivers | 0.660 | 1.063 | 107.7 |
| total | | 3.760 | 2.691 | 403.2 |

More text.
"
}

test table-1 {the rows of the table under a header} -body {
    datasheet::markdown_table [readme_text] {group holds {read (pC)} {write (pC)} {mean current (uA)}}
} -result {{array {array, precharge and write drivers} 0.660 1.063 107.7} {total {} 3.760 2.691 403.2}}

test table-2 {no such table, a table with no rows and a row of other width fail} -body {
    set header {group holds {read (pC)} {write (pC)} {mean current (uA)}}
    list [catch {datasheet::markdown_table [readme_text] {group holds}}] \
        [catch {datasheet::markdown_table "| group | holds | read (pC) | write (pC) | mean current (uA) |\n|---|---|---|---|---|\n\n" $header}] \
        [catch {datasheet::markdown_table [string map {"| 107.7 |" "|"} [readme_text]] $header}]
} -result {1 1 1}

proc netlist_text {} {
    return "* a macro
.subckt top CLK RST_N A0 A1 A2 A3
+ D0 D1 Q0 Q1 TM FIRST0 FIRST1 FIRST2 FIRST3 FIRST4 VDD VSS
x1 CLK VDD VSS inner
.ends top
"
}

test ports-1 {ports in order, buses gathered with their width} -body {
    datasheet::ports [makeFile [netlist_text] top.spice] top
} -result {{CLK 1} {RST_N 1} {{A[3:0]} 4} {{D[1:0]} 2} {{Q[1:0]} 2} {TM 1} {{FIRST[4:0]} 5} {VDD 1} {VSS 1}}

test ports-2 {a netlist without the subcircuit fails} -body {
    list [catch {datasheet::ports [makeFile [netlist_text] top.spice] other} problem] $problem
} -match glob -result {1 {datasheet: * has no subcircuit other}}

test pins-1 {the template's descriptions and the netlist's widths in one table} -body {
    lassign [datasheet::pin_block "text\n@pins@\nA | in | address\nQ | out | data\n@end@\nmore"] template described
    list $template [datasheet::pin_table {{{A[3:0]} 4} {{Q[1:0]} 2}} $described]
} -result {{text
@pins@
more} {{| pin | direction | width | function |} |---|---|---|---| {| A[3:0] | in | 4 | address |} {| Q[1:0] | out | 2 | data |}}}

test pins-2 {a pin left undescribed, a description of no pin, a garbled description and no block fail} -body {
    list [catch {datasheet::pin_table {{A 1} {B 1}} {A {in address}}}] \
        [catch {datasheet::pin_table {{A 1}} {A {in address} C {out data}}}] \
        [catch {datasheet::pin_block "@pins@\nA in address\n@end@"}] \
        [catch {datasheet::pin_block "@pins@\nA | in | address\n"}] \
        [catch {datasheet::pin_block "no block"}]
} -result {1 1 1 1 1}

test fill-1 {placeholders inline and alone on a line} -body {
    datasheet::fill "# @title@\n\n@table@\nend of @title@" {title Datasheet table "| a |\n| b |"}
} -result "# Datasheet\n\n| a |\n| b |\nend of Datasheet"

test fill-2 {a placeholder with no fill and a fill with no placeholder fail} -body {
    list [catch {datasheet::fill "@a@ @b@" {a 1}} one] $one [catch {datasheet::fill "@a@" {a 1 c 2}} two] $two
} -result {1 {datasheet: the template's @b@ has no fill} 1 {datasheet: the fill c has no place in the template}}

test ticks-1 {round steps over a range} -body {
    list [datasheet::ticks 0 4.4] [datasheet::ticks 0 1.8] [datasheet::ticks -40 85] [catch {datasheet::ticks 2 1}]
} -result {{0.0 1.0 2.0 3.0 4.0} {0.0 0.5 1.0 1.5} {-25.0 0.0 25.0 50.0 75.0} 1}

test flip-1 {the bitline voltage where Q first meets QB, interpolated; the same with the samples twice as dense} -body {
    set coarse [datasheet::flip {1.0 0.8 0.6 0.4} {1.8 1.7 0.2 0.0} {0.0 0.1 1.6 1.8}]
    set dense [datasheet::flip {1.0 0.9 0.8 0.7 0.6} {1.8 1.75 1.7 0.95 0.2} {0.0 0.05 0.1 0.85 1.6}]
    list [format %.4f $coarse] [format %.4f $dense]
} -result {0.6933 0.6933}

test flip-2 {a cell that never flips, one that starts flipped and columns of unequal length fail} -body {
    list [catch {datasheet::flip {1.0 0.5} {1.8 1.7} {0.0 0.1}}] [catch {datasheet::flip {1.0 0.5} {0.0 0.0} {1.8 1.8}}] \
        [catch {datasheet::flip {1.0 0.5} {1.8} {0.0 1.8}}]
} -result {1 1 1}

test wrap-1 {prose is wrapped at the width; tables, headings, images and fenced code are kept} -body {
    datasheet::wrap "# Title\none two three\nfour five six seven\n\n| a | b |\n|---|---|\n```\nkeep   this line as it is\n```\n!\[x\](x.png)\neight nine" 14
} -result "# Title\none two three\nfour five six\nseven\n\n| a | b |\n|---|---|\n```\nkeep   this line as it is\n```\n!\[x\](x.png)\neight nine"

cleanupTests
