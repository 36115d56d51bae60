# scripts/clk2q.tcl: dfxtp_1 clock-to-Q by OpenSTA, corner to library, and refusal of a missing
# library or a garbled report
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts clk2q.tcl]
set cases [file join $root tests cases]
source [file join $root tests write_case.tcl]

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

set kit [clk2q::corner_lib tt 1.8 25]

# report_dcalc at tt, 0.1 ns and 5 fF, as sta printed it
set report [write_case clk2q_tt.txt {Library: sky130_fd_sc_hd__tt_025C_1v80
Cell: sky130_fd_sc_hd__dfxtp_1
Arc sense: non_unate
Arc type: Reg Clk to Q
CLK ^ -> Q ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.005000
|        0.003435     0.009002
v      --------------------
0.053133 | 0.307041     0.343778
0.122474 | 0.333073     0.369714
Table value = 0.334948
PVT scale factor = 1.000000
Delay = 0.334948

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.005000
|        0.003435     0.009002
v      --------------------
0.053133 | 0.047479     0.096498
0.122474 | 0.047417     0.096436
Table value = 0.061221
PVT scale factor = 1.000000
Slew = 0.061221
Driver waveform slew = 0.061221

.............................................

CLK ^ -> Q v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.005000
|        0.003435     0.009002
v      --------------------
0.053133 | 0.297151     0.319819
0.122474 | 0.322877     0.345527
Table value = 0.320910
PVT scale factor = 1.000000
Delay = 0.320910

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.005000
|        0.003435     0.009002
v      --------------------
0.053133 | 0.030449     0.053117
0.122474 | 0.030411     0.053292
Table value = 0.036838
PVT scale factor = 1.000000
Slew = 0.036838
Driver waveform slew = 0.036838

.............................................
}]

# garbled copies
proc garble {name from to} {
    set channel [open $::report r]
    set text [read $channel]
    close $channel
    set i [string first $from $text]
    if {$i < 0} {
        error "garble: $from not in clk2q_tt.txt"
    }
    write_case $name [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
}
set other_lib [garble clk2q_other_lib.txt "tt_025C_1v80" "ss_n40C_1v60"]
set other_cell [garble clk2q_other_cell.txt "dfxtp_1" "dfxtp_4"]
set no_fall [garble clk2q_no_fall.txt "CLK ^ -> Q v" "CLK v -> Q v"]
set bad_delay [garble clk2q_bad_delay.txt "Delay = 0.320910" "Delay = 0.32O910"]
set other_load [garble clk2q_other_load.txt "total_output_net_capacitance = 0.005000" \
    "total_output_net_capacitance = 0.003435"]
set two_delays [garble clk2q_two_delays.txt "Delay = 0.334948" "Delay = 0.334948\nDelay = 0.1"]
set cut [write_case clk2q_cut.txt [string range [case_text $report] 0 [string first "\nDelay = 0.320910" [case_text $report]]]]
set broken_lib [write_case clk2q_broken.lib "library (broken) {\n  cell (c1) {\n"]

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- known answers ----

test clk2q-1.1 {report: rise and fall delay and slew, ns} {
    clk2q::parse [read_case $report] $kit
} {rise {delay 0.334948 slew 0.061221} fall {delay 0.320910 slew 0.036838}}

test clk2q-1.2 {worst of rise and fall, seconds: rise at tt} {
    near [clk2q::delay [clk2q::parse [read_case $report] $kit]] 0.334948e-9 1e-16
} 1

test clk2q-1.3 {worst of rise and fall: fall where fall is larger} {
    clk2q::delay {rise {delay 0.2 slew 0.1} fall {delay 0.3 slew 0.1}}
} 3e-10

test clk2q-1.4 {sta on the kit at tt, 0.1 ns and 5 fF: rise 0.334948, fall 0.320910 ns} {
    set arcs [clk2q::arcs $kit]
    list [dict get $arcs rise delay] [dict get $arcs fall delay]
} {0.334948 0.320910}

test clk2q-1.5 {sta at the kit's grid point 0.1224740 ns, 0.0090016 pF: rise 0.369714, fall 0.345527 ns} -setup {
    set clk2q::slew_ns 0.1224740
    set clk2q::load_pf 0.0090016
} -body {
    set arcs [clk2q::arcs $kit]
    list [dict get $arcs rise delay] [dict get $arcs fall delay]
} -cleanup {
    set clk2q::slew_ns 0.1
    set clk2q::load_pf 0.005
} -result {0.369714 0.345527}

test clk2q-1.6 {command line, corner from the environment} {
    exec env SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        [info nameofexecutable] [file join $root scripts clk2q.tcl]
} 3.3495e-10

test clk2q-1.7 {command line, slow corner as arguments} {
    exec [info nameofexecutable] [file join $root scripts clk2q.tcl] ss 1.62 -40
} 7.2403e-10

# ---- corner to library ----

foreach {n corner lib} {
    1 {tt 1.8 25}    tt_025C_1v80
    2 {ss 1.62 -40}  ss_n40C_1v60
    3 {ff 1.98 85}   ff_100C_1v95
    4 {sf 1.62 -40}  ss_n40C_1v60
    5 {fs 1.62 85}   ss_100C_1v60
    6 {tt 1.8 85}    tt_100C_1v80
    7 {ff 1.98 -40}  ff_n40C_1v95
    8 {ss 1.62 85}   ss_100C_1v60
} {
    test clk2q-2.$n "corner $corner" {
        file tail [clk2q::corner_lib {*}$corner]
    } sky130_fd_sc_hd__$lib.lib
}

test clk2q-2.9 {unknown process} -body {
    clk2q::corner_lib nokit 1.8 25
} -returnCodes error -match glob -result {*unknown process nokit*}

test clk2q-2.10 {no library in the folder} -body {
    clk2q::corner_lib tt 1.8 25 $cases
} -returnCodes error -match glob -result {*no tt library*}

test clk2q-2.11 {command line without a corner fails} -body {
    exec env -u SIGNOFF_PROCESS -u SIGNOFF_VDD -u SIGNOFF_TEMP \
        [info nameofexecutable] [file join $root scripts clk2q.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_PROCESS is not set*}

test clk2q-2.12 {command line, the library} {
    file tail [exec [info nameofexecutable] [file join $root scripts clk2q.tcl] lib fs 1.62 85]
} sky130_fd_sc_hd__ss_100C_1v60.lib

# ---- a missing library, a failing sta or a garbled report fails ----

test clk2q-3.1 {missing library} -body {
    clk2q::arcs [file join $cases nofile.lib]
} -returnCodes error -match glob -result {*no file*}

test clk2q-3.2 {a library that sta can't read} -body {
    clk2q::arcs $broken_lib
} -returnCodes error -match glob -result {*sta failed*}

test clk2q-3.3 {no sta on PATH} -body {
    exec env PATH=[file join $cases nobin] [info nameofexecutable] [file join $root scripts clk2q.tcl] tt 1.8 25
} -returnCodes error -match glob -result {*sta is not on PATH*}

test clk2q-3.4 {report from another library} -body {
    clk2q::parse [read_case $other_lib] $kit
} -returnCodes error -match glob -result {*not from sky130_fd_sc_hd__tt_025C_1v80*}

test clk2q-3.5 {report for another cell} -body {
    clk2q::parse [read_case $other_cell] $kit
} -returnCodes error -match glob -result {*not for sky130_fd_sc_hd__dfxtp_1*}

test clk2q-3.6 {falling arc missing} -body {
    clk2q::parse [read_case $no_fall] $kit
} -returnCodes error -match glob -result {*no CLK ^ -> Q v arc*}

test clk2q-3.7 {a delay that is no number} -body {
    clk2q::parse [read_case $bad_delay] $kit
} -returnCodes error -match glob -result {*no single Delay of the fall arc*}

test clk2q-3.8 {read at another load} -body {
    clk2q::parse [read_case $other_load] $kit
} -returnCodes error -match glob -result {*not read at total_output_net_capacitance 0.005*}

test clk2q-3.9 {two delays for one arc} -body {
    clk2q::parse [read_case $two_delays] $kit
} -returnCodes error -match glob -result {*no single Delay of the rise arc*}

test clk2q-3.10 {report cut short within the falling arc} -body {
    clk2q::parse [read_case $cut] $kit
} -returnCodes error -match glob -result {*CLK ^ -> Q v arc is cut short*}

test clk2q-3.11 {command line with a missing kit exits non-zero} -body {
    exec env PDK_ROOT=[file join $cases nokit] [info nameofexecutable] [file join $root scripts clk2q.tcl] tt 1.8 25
} -returnCodes error -match glob -result {*no tt library*}

cleanupTests
