# scripts/deck.tcl: what the core's ngspice benches share
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts deck.tcl]

test deck-need-1 {the values of the variables named, in their order} -setup {
    set ::env(JASPER_DECK_A) /run/folder
    set ::env(JASPER_DECK_B) 1.62
} -body {
    deck::need JASPER_DECK_B JASPER_DECK_A
} -cleanup {
    unset ::env(JASPER_DECK_A) ::env(JASPER_DECK_B)
} -result {1.62 /run/folder}

test deck-need-2 {a variable that is not set, or set empty, fails by its name} -setup {
    set ::env(JASPER_DECK_A) /run/folder
    set ::env(JASPER_DECK_B) ""
} -body {
    catch {unset ::env(JASPER_DECK_C)}
    list [catch {deck::need JASPER_DECK_A JASPER_DECK_C} m1] $m1 [catch {deck::need JASPER_DECK_B} m2] $m2
} -cleanup {
    unset ::env(JASPER_DECK_A) ::env(JASPER_DECK_B)
} -result {1 {JASPER_DECK_C is not set (run through signoff)} 1 {JASPER_DECK_B is not set (run through signoff)}}

test deck-pwl-1 {a rise then a fall, scaled to the supply; a change to the level it has is left out} -body {
    list [deck::pwl 0 {2e-9 1 4e-9 1 6e-9 0} 1.8 0.1e-9] [deck::pwl 1 {2e-9 0} 1.62 0.2e-9]
} -result {{pwl(0 0.0 2.0000e-09 0.0 2.1000e-09 1.8 6.0000e-09 1.8 6.1000e-09 0.0)} {pwl(0 1.62 2.0000e-09 1.62 2.2000e-09 0.0)}}

test deck-pwl-2 {no changes: the initial level throughout} -body {
    list [deck::pwl 0 {} 1.8 0.1e-9] [deck::pwl 1 {} 1.8 0.1e-9]
} -result {{pwl(0 0.0)} {pwl(0 1.8)}}

test deck-pwl-3 {changes not in pairs, a level other than 0 or 1, a time that is no number, a change within the ramp before it, and no supply fail} -body {
    lmap call {
        {0 {2e-9 1 4e-9} 1.8 0.1e-9}
        {0 {2e-9 2} 1.8 0.1e-9}
        {2 {} 1.8 0.1e-9}
        {0 {2ns 1} 1.8 0.1e-9}
        {0 {2e-9 1 2.05e-9 0} 1.8 0.1e-9}
        {0 {2e-9 1} {} 0.1e-9}
        {0 {2e-9 1} 1.8 0}
    } {
        catch {deck::pwl {*}$call} problem
        string match "deck: *" $problem
    }
} -result {1 1 1 1 1 1 1}

# two columns, one of each style: row 0 holds 01, row 1 holds 10
test deck-ics-1 {each cell's q then qb, row by row, spelt by its column's style} -body {
    deck::storage_ics {0 hierarchical 1 flat} xm.xcore {1 2} 1.8
} -result {v(xm.xcore.xcol0.x0.q)=1.8 v(xm.xcore.xcol0.x0.qb)=0.0 v(xm.xcore.xcol1.x0_q)=0.0 v(xm.xcore.xcol1.x0_qb)=1.8 v(xm.xcore.xcol0.x1.q)=0.0 v(xm.xcore.xcol0.x1.qb)=1.8 v(xm.xcore.xcol1.x1_q)=1.8 v(xm.xcore.xcol1.x1_qb)=0.0}

test deck-ics-2 {a word as hexadecimal, at another supply} -body {
    deck::storage_ics {0 flat 1 flat} xc {0x2} 1.62
} -result {v(xc.xcol0.x0_q)=0.0 v(xc.xcol0.x0_qb)=1.62 v(xc.xcol1.x0_q)=1.62 v(xc.xcol1.x0_qb)=0.0}

test deck-ics-3 {a word wider than the core, a negative or garbled word, a column without its style, no columns, no words and no supply fail} -body {
    lmap call {
        {{0 flat 1 flat} xc {1 4} 1.8}
        {{0 flat 1 flat} xc {-1} 1.8}
        {{0 flat 1 flat} xc {1 x2} 1.8}
        {{0 flat 2 flat} xc {1} 1.8}
        {{} xc {1} 1.8}
        {{0 flat 1 flat} xc {} 1.8}
        {{0 flat 1 flat} xc {1} {}}
        {{0 other 1 flat} xc {1} 1.8}
    } {
        catch {deck::storage_ics {*}$call} problem
        regexp {^(deck|netnames): } $problem
    }
} -result {1 1 1 1 1 1 1 1}

test deck-wrdata-1 {the table's control lines, and a table with no file or no vectors fails} -body {
    list [deck::wrdata /run/waves.txt {v(clk) v(q0)}] [catch {deck::wrdata /run/waves.txt {}}] [catch {deck::wrdata "" v(clk)}]
} -result {{{set wr_singlescale} {set wr_vecnames} {option numdgt=7} {wrdata /run/waves.txt v(clk) v(q0)}} 1 1}

# bash's times: the shell's own user and system times, then its children's
test deck-cpu-1 {the children's user and system times added} -body {
    deck::cpu_seconds [makeFile "0m0.010s 0m0.002s\n1m2.50s 0m0.75s" cpu_times.txt]
} -result 63.25

test deck-cpu-2 {a garbled or missing times file fails} -body {
    list [catch {deck::cpu_seconds [makeFile "0m0.010s 0m0.002s\n1m2.50s" cpu_times.txt]} m1] $m1 \
        [catch {deck::cpu_seconds [makeFile "" cpu_times.txt]} m2] $m2 \
        [catch {deck::cpu_seconds /nonexistent/cpu_times.txt} m3] $m3
} -result {1 {can't read the simulator's CPU time from '1m2.50s'} 1 {can't read the simulator's CPU time from ''} 1 {can't read /nonexistent/cpu_times.txt}}

# short decks in a scratch run folder, one ngspice run at a time
proc run_deck {text} {
    set dir [makeDirectory deck_run]
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {deck::run $dir run.sp} result]
    return [list $status [string map [list $dir RUN] $result]]
}

test deck-run-1 {a divider's output read from the log, with the CPU time and the log beside the deck} -body {
    lassign [run_deck "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.control\nop\nprint v(out)\n.endc\n.end\n"] status result
    regexp -line {^v\(out\) = (\S+)$} [dict get $result log] -> out
    list $status [format %.3f $out] [expr {[dict get $result cpu_s] >= 0}] \
        [file exists [file join [temporaryDirectory] deck_run run.log]] [file exists [file join [temporaryDirectory] deck_run cpu.txt]]
} -cleanup {
    removeDirectory deck_run
} -result {0 1.200 1 1 1}

test deck-run-2 {a deck that names an unknown subcircuit fails with ngspice's error} -body {
    run_deck "* garbled\nv1 in 0 1.8\nr1 in out 1k\nx1 out 0 nosuchcell\n.control\nop\n.endc\n.end\n"
} -cleanup {
    removeDirectory deck_run
} -match glob -result {1 {ngspice failed (Error: unknown subckt: x1 out 0 nosuchcell*) child process exited abnormally; see RUN/run.log}}

test deck-run-3 {a log line that names an error fails the run, though ngspice exits 0} -body {
    run_deck "* says error\nv1 in 0 1.8\nr1 in 0 1k\n.control\nop\necho Error: a line that names a problem\n.endc\n.end\n"
} -cleanup {
    removeDirectory deck_run
} -result {1 {ngspice failed (Error: a line that names a problem) ; see RUN/run.log}}

test deck-run-4 {a missing deck fails on ngspice's exit status} -body {
    set dir [makeDirectory deck_run]
    list [catch {deck::run $dir none.sp} problem] [string map [list $dir RUN] $problem]
} -cleanup {
    removeDirectory deck_run
} -result {1 {ngspice failed () child process exited abnormally; see RUN/none.log}}

# a session on a short deck in the scratch run folder
proc open_session {text} {
    set dir [makeDirectory deck_run]
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [deck::session_open $dir run.sp]
}

test deck-session-1 {analyses one after another on one loaded deck, a source altered between them, and the CPU time at the end} -body {
    set session [open_session "* divider\nv1 in 0 1.8\nr1 in out 1k\nr2 out 0 2k\n.end\n"]
    set first [deck::session_send $session {op "print v(out)"}]
    set second [deck::session_send $session {"alter v1 dc = 0.9" op "print v(out)"}]
    set cpu [deck::session_close $session]
    regexp -line {^v\(out\) = (\S+)$} $first -> one
    regexp -line {^v\(out\) = (\S+)$} $second -> two
    list [format %.3f $one] [format %.3f $two] [expr {$cpu >= 0}]
} -cleanup {
    removeDirectory deck_run
} -result {1.200 0.600 1}

test deck-session-2 {a command that ngspice refuses fails the session's call, and a deck that names an unknown subcircuit fails to open} -body {
    set session [open_session "* divider\nv1 in 0 1.8\nr1 in 0 1k\n.end\n"]
    set refused [catch {deck::session_send $session {"nosuchcommand 1"}} problem]
    deck::session_close $session
    set found [list $refused [string match "ngspice failed (*) on 'nosuchcommand 1'" $problem]]
    removeDirectory deck_run
    lappend found [catch {open_session "* garbled\nv1 in 0 1.8\nx1 in 0 nosuchcell\n.end\n"} problem] [string match "ngspice failed*" $problem]
} -cleanup {
    removeDirectory deck_run
} -result {1 1 1 1}

test deck-printed-1 {the figures a bench printed, the other lines left out} -body {
    deck::printed "ngspice 45\nerrors = 0\n  access_ns=1.364 \nnote: x = y z\ncpu_s = 1020.2" macro
} -result {errors 0 access_ns 1.364 cpu_s 1020.2}

test deck-printed-2 {a name printed twice fails, naming the caller} -body {
    deck::printed "errors = 0\nerrors = 1" macro
} -returnCodes error -result {macro: errors is printed twice}

cleanupTests
