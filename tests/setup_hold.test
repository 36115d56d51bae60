# scripts/setup_hold.tcl: the data pin's schedule, the judgement of a run, the bisection, the worse
# edge and the figures a run printed
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts setup_hold.tcl]

# synthetic waveforms on a 1 ps grid from 0 to 5.6 ns: each a list of {time value} breakpoints,
# joined by straight lines
proc grid {} {
    set times {}
    for {set i 0} {$i <= 5600} {incr i} {
        lappend times [expr {$i * 1e-12}]
    }
    return $times
}
proc wave {times points} {
    set values {}
    set index 0
    foreach t $times {
        while {$index < [llength $points] - 2 && [lindex $points $index+2] <= $t} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$t1 eq "" || $t <= $t0} {
            lappend values $v0
        } elseif {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}
# a 20 ps ramp from level a to level b centred on time t (ps)
proc step {t a b} {
    return [list [expr {($t - 10) * 1e-12}] $a [expr {($t + 10) * 1e-12}] $b]
}
proc clock_pin {} {
    return [wave [grid] [concat 0 0 [step 3500 0 1.8]]]
}

test schedule-1 {setup: to the level 3.2 ns before the clock, back 2.3 ns before it, then to the level at the time given} -body {
    lassign [setup_hold::schedule 3.5e-9 1 setup 3.4e-9] initial changes
    list $initial [lmap {time level} $changes {list [format %.2f [expr {$time * 1e9}]] $level}]
} -result {0 {{0.30 1} {1.20 0} {3.40 1}}}

test schedule-2 {hold of a low level: the other level first, then the level, then away from it at the time given} -body {
    lassign [setup_hold::schedule 3.5e-9 0 hold 3.6e-9] initial changes
    list $initial [lmap {time level} $changes {list [format %.2f [expr {$time * 1e9}]] $level}]
} -result {1 {{0.30 0} {3.60 1}}}

test schedule-3 {a bad level, kind or time, an edge too early and a data edge outside the window fail} -body {
    lmap call {
        {3.5e-9 2 setup 3.4e-9}
        {3.5e-9 1 other 3.4e-9}
        {3.5e-9 1 setup 3.4ns}
        {3.0e-9 1 setup 3.0e-9}
        {3.5e-9 1 setup 1.4e-9}
        {3.5e-9 1 setup 5.1e-9}
        {3.5e-9 1 hold 0.7e-9}
        {3.5e-9 1 hold 5.1e-9}
    } {
        catch {setup_hold::schedule {*}$call} problem
        string match "setup_hold: *" $problem
    }
} -result {1 1 1 1 1 1 1 1}

# a rising setup: the reference follows in 100 ps, the data edge 100 ps ahead of the clock
proc rising_setup {followed} {
    set times [grid]
    set data [wave $times [concat 0 0 [step 300 0 1.8] [step 1200 1.8 0] [step 3400 0 1.8]]]
    set output [wave $times [concat 0 0 [step 400 0 1.8] [step 1300 1.8 0] $followed]]
    return [list $times [clock_pin] $data $output]
}

test judge-1 {setup passes where the output follows 5% late, and the time is the clock less the data edge} -body {
    lassign [rising_setup [step 3505 0 1.8]] times clk data output
    set judged [setup_hold::judge $times $clk $data $output 3.5e-9 1 setup 1.8]
    lmap key {clock_ps reference_ps time_ps delay_ps move pass} {format %.2f [dict get $judged $key]}
} -result {3500.00 100.00 100.00 105.00 0.00 1.00}

test judge-2 {setup fails where the output follows 20% late, or not at all, or turns back} -body {
    set found {}
    foreach followed [list [step 3520 0 1.8] {} [concat [step 3505 0 1.8] [step 3700 1.8 0]]] {
        lassign [rising_setup $followed] times clk data output
        set judged [setup_hold::judge $times $clk $data $output 3.5e-9 1 setup 1.8]
        lappend found [dict get $judged pass] [dict get $judged delay_ps]
    }
    lmap value $found {expr {$value eq "" ? "-" : round($value)}}
} -result {0 120 0 - 0 105}

test judge-3 {a falling setup: the same delays on the falling edges} -body {
    set times [grid]
    set data [wave $times [concat 0 1.8 [step 300 1.8 0] [step 1200 0 1.8] [step 3450 1.8 0]]]
    set output [wave $times [concat 0 1.8 [step 500 1.8 0] [step 1400 0 1.8] [step 3660 1.8 0]]]
    set judged [setup_hold::judge $times [clock_pin] $data $output 3.5e-9 0 setup 1.8]
    lmap key {reference_ps time_ps delay_ps pass} {format %.1f [dict get $judged $key]}
} -result {200.0 50.0 210.0 1.0}

# a high level held: the data leaves it 80 ps after the clock, the output dips by DIP volts
proc rising_hold {dip} {
    set times [grid]
    set data [wave $times [concat 0 0 [step 300 0 1.8] [step 3580 1.8 0]]]
    set output [wave $times [concat 0 0 [step 400 0 1.8] 3.6e-9 1.8 3.7e-9 [expr {1.8 - $dip}] 3.8e-9 1.8]]
    return [list $times [clock_pin] $data $output]
}

test judge-4 {hold passes where the output moves by 5% of the supply and fails at 50%; the time is the data edge less the clock} -body {
    set found {}
    foreach dip {0.09 0.9} {
        lassign [rising_hold $dip] times clk data output
        set judged [setup_hold::judge $times $clk $data $output 3.5e-9 1 hold 1.8]
        lappend found [format %.1f [dict get $judged time_ps]] [format %.3f [dict get $judged move]] [dict get $judged pass]
    }
    set found
} -result {80.0 0.050 1 80.0 0.500 0}

test judge-5 {hold of a low level whose data rises 30 ps before the clock and goes through} -body {
    set times [grid]
    set data [wave $times [concat 0 1.8 [step 300 1.8 0] [step 3470 0 1.8]]]
    set output [wave $times [concat 0 1.8 [step 400 1.8 0] [step 3570 0 1.8]]]
    set judged [setup_hold::judge $times [clock_pin] $data $output 3.5e-9 0 hold 1.8]
    list [format %.1f [dict get $judged time_ps]] [format %.2f [dict get $judged move]] [dict get $judged pass]
} -result {-30.0 1.00 0}

test judge-6 {columns of unequal length, no clock edge, two clock edges, a run cut short, a missing data edge, an output that never follows, a bad level or supply fail} -body {
    lassign [rising_setup [step 3505 0 1.8]] times clk data output
    set short [lrange $times 0 4000]
    set found {}
    foreach call [list \
        [list $times $clk $data [lrange $output 1 end] 3.5e-9 1 setup 1.8] \
        [list $times [lrepeat [llength $times] 0.0] $data $output 3.5e-9 1 setup 1.8] \
        [list $times [wave $times [concat 0 0 [step 1000 0 1.8] [step 2000 1.8 0] [step 3500 0 1.8]]] $data $output 3.5e-9 1 setup 1.8] \
        [list $short [lrange $clk 0 4000] [lrange $data 0 4000] [lrange $output 0 4000] 3.5e-9 1 setup 1.8] \
        [list $times $clk $data $output 3.5e-9 1 hold 1.8] \
        [list $times $clk $data [lrepeat [llength $times] 0.0] 3.5e-9 1 setup 1.8] \
        [list $times $clk $data $output 3.5e-9 x setup 1.8] \
        [list $times $clk $data $output 3.5e-9 1 setup 0]] {
        lappend found [catch {setup_hold::judge {*}$call} problem] [string match "setup_hold: *" $problem]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# a latch that passes setup for data at or before 1.2345 ns and hold for data at or after -0.25 ns
proc setup_latch {times} {
    lmap t $times {list [expr {$t <= 1.2345e-9}] [list at $t]}
}
proc hold_latch {times} {
    lmap t $times {list [expr {$t >= -0.25e-9}] [list at $t]}
}
proc both_latches {times} {
    lassign $times setup hold
    concat [setup_latch [list $setup]] [hold_latch [list $hold]]
}

test bisect-1 {the passing end lies within the resolution of the boundary, from below, with the result of its run} -body {
    set found [setup_hold::bisect setup_latch {{0 2e-9}} 1e-12 runs]
    lassign [lindex $found 0] passing result failing
    list [expr {$passing <= 1.2345e-9 && 1.2345e-9 - $passing < 1e-12}] [expr {$failing - $passing <= 1e-12}] \
        [expr {[dict get $result at] == $passing}] $runs
} -result {1 1 1 13}

test bisect-2 {the passing end above the failing one, and two brackets at once, each to its own boundary} -body {
    set found [setup_hold::bisect both_latches {{0 2e-9} {1e-9 -1e-9}} 1e-12 runs]
    lassign [lindex $found 0] setup_pass - setup_fail
    lassign [lindex $found 1] hold_pass - hold_fail
    list [format %.3f [expr {$setup_pass * 1e9}]] [format %.3f [expr {$hold_pass * 1e9}]] \
        [expr {$hold_pass >= -0.25e-9 && $hold_pass - $hold_fail <= 1e-12}] $runs
} -result {1.234 -0.250 1 13}

test bisect-3 {a passing end that fails, a failing end that passes, a garbled outcome, a wrong count, a bad resolution or bracket fail} -body {
    proc garbled {times} {lmap t $times {list maybe {}}}
    proc short {times} {return {}}
    set found {}
    foreach call {
        {setup_latch {{1.5e-9 2e-9}} 1e-12}
        {setup_latch {{0 1e-9}} 1e-12}
        {garbled {{0 2e-9}} 1e-12}
        {short {{0 2e-9}} 1e-12}
        {setup_latch {{0 2e-9}} 0}
        {setup_latch {{0 0}} 1e-12}
        {setup_latch {{0}} 1e-12}
        {setup_latch {} 1e-12}
    } {
        lappend found [catch {setup_hold::bisect {*}$call} problem] [string match "setup_hold: *" $problem]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test worst-1 {the larger time, in either order, negative times too} -body {
    list [setup_hold::worst 12.5 40.0] [setup_hold::worst 40.0 12.5] [setup_hold::worst -30.0 -45.5] [setup_hold::worst -45.5 -30.0]
} -result {40.0 40.0 -30.0 -30.0}

test worst-2 {a time that is no number fails} -body {
    list [catch {setup_hold::worst 12.5 x}] [catch {setup_hold::worst {} 3}]
} -result {1 1}

# what a run of the bench prints
proc printed {} {
    set lines {}
    set value 10.0
    foreach class $setup_hold::classes {
        foreach kind {setup hold} {
            lappend lines "${kind}_${class}_ps = [expr {$value + 5}]" "${kind}_${class}_high_ps = [expr {$value + 5}]" \
                "${kind}_${class}_low_ps = $value"
            set value [expr {$value - 30}]
        }
        lappend lines "reference_${class}_high_ps = 110.0" "reference_${class}_low_ps = 95.5"
    }
    lappend lines "runs = 156" "cpu_s = 480.2"
    return [join $lines \n]
}

test figures-1 {the figures a run printed, read back by name, among other lines} -body {
    set figures [setup_hold::figures "setup_hold tt: started\n[printed]\nNot a sign-off.\n"]
    list [dict get $figures setup_cen_ps] [dict get $figures hold_cen_low_ps] [dict get $figures setup_code_ps] \
        [dict get $figures reference_d_low_ps] [dict get $figures runs] [dict size $figures]
} -result {15.0 -20.0 -225.0 95.5 156 42}

test figures-2 {a missing figure, a garbled or nan value, a figure printed twice and a worst that is not the worse level fail} -body {
    set text [printed]
    set found {}
    foreach changed [list \
        [regsub -line {^hold_a_high_ps = .*$} $text {}] \
        [regsub -line {^setup_we_low_ps = .*$} $text {setup_we_low_ps = 1.2.3}] \
        [regsub -line {^cpu_s = .*$} $text {cpu_s = nan}] \
        "$text\nruns = 157" \
        [regsub -line {^setup_d_ps = .*$} $text {setup_d_ps = -200.0}]] {
        lappend found [catch {setup_hold::figures $changed} problem] [string match "setup_hold: *" $problem]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

proc runs {} {
    set figures [setup_hold::figures [printed]]
    set slow [dict map {name value} $figures {expr {$name in {runs cpu_s} ? $value : $value * 2}}]
    return [list [dict create corner tt command "signoff sim signoff/sram.toml setup_hold --corner tt" commit abc1234 figures $figures] \
        [dict create corner ss_cold command "signoff sim signoff/sram.toml setup_hold --corner ss_cold" commit abc1234 figures $slow]]
}

test record-1 {the record names its generator first, and reads back to each class's setup and hold at each corner with its run} -body {
    set path [makeFile [join [setup_hold::record [runs] "2026-12-26, commit abc1234"] \n] record.md]
    lassign [setup_hold::read_record $path] times runs
    list [string range [lindex [split [viewFile record.md] \n] 0] 0 30] [dict get $times tt cen] [dict get $times ss_cold code] \
        [dict get $times tt we] [dict keys $times] [dict get $runs ss_cold commit] [dict get $runs tt command]
} -result {{Generated by `make setup-hold` } {15.0 -15.0} {-450.0 -510.0} {-45.0 -75.0} {tt ss_cold} abc1234 {signoff sim signoff/sram.toml setup_hold --corner tt}}

test record-2 {a failed run is written as such and fails on reading} -body {
    set runs [runs]
    lset runs 1 [dict remove [lindex $runs 1] figures]
    lset runs 1 [dict merge [lindex $runs 1] {failed "ngspice failed | stopped"}]
    set path [makeFile [join [setup_hold::record $runs "2026-12-26, commit abc1234"] \n] record.md]
    list [catch {setup_hold::read_record $path} problem] [string match "*the ss_cold run failed*" $problem]
} -result {1 1}

test record-3 {a missing record, another file, a garbled time, a class left out or a row twice fail} -body {
    set text [join [setup_hold::record [runs] "2026-12-26, commit abc1234"] \n]
    set found [list [catch {setup_hold::read_record [file join [temporaryDirectory] none.md]}]]
    foreach changed [list "# Some other file\n$text" \
            [regsub {\| a \| A0 \(AL0\) \| tt \| [^|]+\|} $text {| a | A0 (AL0) | tt | 1.2.3 |}] \
            [regsub -line {^\| d \| D0 \(DL0\) \| ss_cold .*$} $text {}] \
            "$text\n[lindex [regexp -inline -line {^\| we \| .* \| tt \| .*$} $text] 0]"] {
        lappend found [catch {setup_hold::read_record [makeFile $changed record.md]} problem] [string match "setup_hold: *" $problem]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

cleanupTests
