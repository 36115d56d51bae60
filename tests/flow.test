# flow/flow.tcl: the routed controller's figures read from OpenROAD's reports, worst of two
# corners, and refusal of missing or garbled reports
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
source [file join $root tests write_case.tcl]

# report sessions as flow/report.tcl prints them, cut from a run of the flow
set banner "OpenROAD 26Q2 \nFeatures included (+) or not (-): +GPU +GUI +Python\n"
set slow [write_case flow_slow.txt "${banner}flow-report check_setup
flow-report slack
worst slack max -2.6339
worst slack min 0.1200
flow-report end
"]
set fast [write_case flow_fast.txt "${banner}flow-report check_setup
flow-report slack
worst slack max 1.9681
worst slack min 0.2255
flow-report end
"]
set typical [write_case flow_typical.txt "${banner}flow-report check_setup
flow-report slack
worst slack max 0.9459
worst slack min 0.3080
flow-report cells
Cell type report:                       Count       Area
  Fill cell                               849    4523.09
  Tap cell                                136     170.16
  Clock buffer                              9     225.22
  Timing Repair Buffer                    127    1122.33
  Inverter                                 23      88.84
  Clock inverter                            7      82.58
  Clock gate cell                           1      21.27
  Sequential cell                          72    1812.99
  Multi-Input combinational cell          321    2277.18
  Total                                  1545   10323.65
flow-report power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.248216e-04 5.401819e-05 8.322658e-10 2.788406e-04  30.7%
Combinational        2.232824e-04 2.114670e-04 1.493792e-09 4.347509e-04  47.8%
Clock                1.174244e-04 7.788829e-05 1.389143e-10 1.953128e-04  21.5%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                5.655283e-04 3.433735e-04 2.464971e-09 9.089042e-04 100.0%
                            62.2%        37.8%         0.0%
flow-report route
route violations 0
flow-report end
"]

# the same sessions spoilt
proc spoil {name from to} {
    set text [flow::read_text $::typical]
    set i [string first $from $text]
    if {$i < 0} {
        error "spoil: $from not in flow_typical.txt"
    }
    write_case $name [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
}
set cut [spoil flow_cut.txt "flow-report end\n" ""]
set unclocked [spoil flow_unclocked.txt "flow-report check_setup\n" \
    "flow-report check_setup\nWarning: There are 3 unclocked register/latch pins.\n"]
set infinite [spoil flow_infinite.txt "worst slack max 0.9459" "worst slack max INF"]
set garbled [spoil flow_garbled.txt "worst slack max 0.9459" "worst slack max 0.94s9"]
set no_route [spoil flow_no_route.txt "route violations 0\n" ""]
set violations [spoil flow_violations.txt "route violations 0" "route violations 7"]
set lost_row [spoil flow_lost_row.txt "  Inverter                                 23      88.84\n" ""]
set no_total [spoil flow_no_total.txt "  Total                                  1545   10323.65\n" ""]
set bad_power [spoil flow_bad_power.txt "9.089042e-04 100.0%" "9.089042x-04 100.0%"]
set milliwatts [spoil flow_milliwatts.txt "Power (Watts)" "Power (mW)"]

# constraints as report.tcl writes them back
set derate [write_case flow_derate.sdc "current_design sram_ctrl_gated
create_clock -name clk -period 8.0000 \[get_ports {clk}\]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"]
set swapped [write_case flow_swapped.sdc "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"]
set early_only [write_case flow_early_only.sdc "set_timing_derate -early 0.9500\n"]
set cells_only [write_case flow_cells_only.sdc \
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -cell_delay -late 1.0000\n"]

# the flow's print-NAME targets
set printed [write_case flow_print.txt "make: Entering directory '/flow'
RESULTS_DIR: /run/results/sky130hd/sram_ctrl/base
SLOW_LIB_FILES: /kit/sky130_fd_sc_hd__ss_n40C_1v60.lib
make: Leaving directory '/flow'
"]

proc section {path name} {
    flow::section [flow::sections [flow::read_text $path]] $name
}

# ---- known answers ----

test flow-1.1 {setup and hold slack at the slow corner} {
    set text [section $slow slack]
    list [flow::slack $text max] [flow::slack $text min]
} {-2.6339 0.1200}

test flow-1.2 {setup and hold slack at the fast corner} {
    set text [section $fast slack]
    list [flow::slack $text max] [flow::slack $text min]
} {1.9681 0.2255}

test flow-1.3 {check_setup printed nothing} {
    flow::setup_clean [section $slow check_setup]
} 1

test flow-1.4 {logic cells: fill and tap cells left out} {
    flow::cell_usage [section $typical cells]
} {cells 560 area_um2 5630.41}

test flow-1.5 {total power in microwatts} {
    format %.2f [flow::power_uw [section $typical power]]
} 908.90

test flow-1.6 {route violations} {
    list [flow::route_violations [section $typical route]] \
        [flow::route_violations [section $violations route]]
} {0 7}

test flow-1.7 {5% derate, early and late} {
    flow::derate_ok [flow::read_text $derate]
} 1

test flow-1.8 {the flow's variables} {
    set vars [flow::make_vars [flow::read_text $printed] {RESULTS_DIR SLOW_LIB_FILES}]
    list [dict get $vars RESULTS_DIR] [dict get $vars SLOW_LIB_FILES]
} {/run/results/sky130hd/sram_ctrl/base /kit/sky130_fd_sc_hd__ss_n40C_1v60.lib}

# ---- worst of the corners ----

test flow-2.1 {setup: slow worse, given first and last} {
    list [flow::worst {-2.6339 1.9681}] [flow::worst {1.9681 -2.6339}]
} {-2.6339 -2.6339}

test flow-2.2 {hold: both positive, given first and last} {
    list [flow::worst {0.1200 0.2255}] [flow::worst {0.2255 0.1200}]
} {0.1200 0.1200}

test flow-2.3 {no slack} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no slack*}

test flow-2.4 {a slack that is no number} -body {
    flow::worst {0.12 INF}
} -returnCodes error -match glob -result {*not a number*}

# ---- missing and garbled reports fail ----

test flow-3.1 {a session cut short} -body {
    flow::sections [flow::read_text $cut]
} -returnCodes error -match glob -result {*stopped before its end*}

test flow-3.2 {a missing report file} -body {
    flow::read_text [file join $root tests cases flow_none.txt]
} -returnCodes error -match glob -result {*flow_none.txt*}

test flow-3.3 {unclocked registers} -body {
    flow::setup_clean [section $unclocked check_setup]
} -returnCodes error -match glob -result {*unclocked*}

test flow-3.4 {an infinite slack, as for a path that is not timed} -body {
    flow::slack [section $infinite slack] max
} -returnCodes error -match glob -result {*'INF', not a number*}

test flow-3.5 {a garbled slack} -body {
    flow::slack [section $garbled slack] max
} -returnCodes error -match glob -result {*'0.94s9', not a number*}

test flow-3.6 {no slack line of a kind} -body {
    flow::slack "worst slack min 0.12\n" max
} -returnCodes error -match glob -result {*0 worst max slack lines*}

test flow-3.7 {no violation record} -body {
    flow::route_violations [section $no_route route]
} -returnCodes error -match glob -result {*no record*}

test flow-3.8 {a missing section} -body {
    section $slow cells
} -returnCodes error -match glob -result {*no cells section*}

test flow-3.9 {cell rows that do not add up} -body {
    flow::cell_usage [section $lost_row cells]
} -returnCodes error -match glob -result {*do not add up*}

test flow-3.10 {cell report without its total} -body {
    flow::cell_usage [section $no_total cells]
} -returnCodes error -match glob -result {*no Total row*}

test flow-3.11 {a garbled power total} -body {
    flow::power_uw [section $bad_power power]
} -returnCodes error -match glob -result {*no single Total row*}

test flow-3.12 {power in another unit} -body {
    flow::power_uw [section $milliwatts power]
} -returnCodes error -match glob -result {*no power report in watts*}

test flow-3.13 {derates swapped} -body {
    flow::derate_ok [flow::read_text $swapped]
} -returnCodes error -match glob -result {*lack the early derate of 0.95*}

test flow-3.14 {no late derate} -body {
    flow::derate_ok [flow::read_text $early_only]
} -returnCodes error -match glob -result {*lack the late derate of 1.05*}

test flow-3.15 {a derate on some delays only} -body {
    flow::derate_ok [flow::read_text $cells_only]
} -returnCodes error -match glob -result {*unexpected derate*}

test flow-3.16 {a variable the flow does not give} -body {
    flow::make_vars [flow::read_text $printed] {RESULTS_DIR FAST_LIB_FILES}
} -returnCodes error -match glob -result {*no FAST_LIB_FILES*}

test flow-3.17 {a failing command names its log} -body {
    set dir [makeDirectory flow_run]
    flow::run $dir fail.log fail_cpu.txt {bash -c {echo stopped; exit 3}}
} -cleanup {
    removeDirectory flow_run
} -returnCodes error -match glob -result {*fail.log*stopped*}

test flow-3.18 {the command line without the flow's folder} -body {
    exec env -u FLOW_HOME [info nameofexecutable] [file join $root flow flow.tcl]
} -returnCodes error -match glob -result {*FLOW_HOME*}

cleanupTests
