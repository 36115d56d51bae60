package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts macro_figures.tcl]

# synthetic waveforms: each signal a list of {time value} breakpoints, joined by straight lines
set vdd 1.8
proc edge {n} {return [pattern::edge_time $n]}
proc clock {last} {
    set points {0 0}
    for {set n 0} {$n <= $last} {incr n} {
        set t [edge $n]
        lappend points [expr {$t - 50e-12}] 0 [expr {$t + 50e-12}] 1.8 [expr {$t + 3.95e-9}] 1.8 [expr {$t + 4.05e-9}] 0
    }
    return $points
}
proc level {value} {return [list 0 [expr {$value ? 1.8 : 0}]]}
proc step {from to time} {
    return [list 0 $from [expr {$time - 20e-12}] $from [expr {$time + 20e-12}] $to]
}
proc table {signals last} {
    set stop [expr {[edge [expr {$last + 1}]]}]
    set grid [list 0 $stop]
    dict for {name points} $signals {
        foreach {t v} $points {
            lappend grid $t
        }
    }
    set grid [lsort -real -unique $grid]
    set text " time"
    dict for {name points} $signals {
        append text " $name"
    }
    append text \n
    foreach t $grid {
        append text " $t"
        dict for {name points} $signals {
            lappend points $stop [lindex $points end]
            set v [lindex $points 1]
            foreach {t0 v0} $points {
                if {$t0 <= $t} {
                    set v $v0
                    set tp $t0
                    set vp $v0
                } else {
                    set v [expr {$vp + ($v0 - $vp) * ($t - $tp) / ($t0 - $tp)}]
                    break
                }
            }
            append text " $v"
        }
        append text \n
    }
    return [waves::read [makeFile $text table.txt]]
}
proc columns {} {
    set map {}
    foreach role {clk rst_n done fail sae bl blb q0 q1 code0 code1 code2 code3 first0 first1 first2 first3 first4} {
        dict set map $role $role
    }
    return $map
}
# RST_N rising from 0 V at the start, asserted at 1 ns, released at time
proc reset {release} {
    return [list 0 0 0.1e-9 0 0.2e-9 1.8 0.98e-9 1.8 1.02e-9 0 [expr {$release - 20e-12}] 0 [expr {$release + 20e-12}] 1.8]
}
# a calibrated macro: release after edge 2, done after edge 8, code 8, first pass 6
proc base {} {
    return [dict create clk [clock 12] rst_n [reset [expr {[edge 2] + 1e-9}]] \
        done [step 0 1.8 [expr {[edge 8] + 0.5e-9}]] fail [level 0] \
        code0 [level 0] code1 [level 0] code2 [level 0] code3 [level 1] \
        first0 [level 0] first1 [level 1] first2 [level 1] first3 [level 0] first4 [level 0] \
        q0 [level 0] q1 [level 0] sae [level 0] bl [level 1] blb [level 1]]
}
proc read_at {edge access split low} {
    # one read at edge: SAE 0.6 ns after the edge with the given split, the low bitline's least value
    set t [edge $edge]
    set fire [expr {$t + 0.6e-9}]
    return [dict create sae [list [expr {$fire - 20e-12}] 0 [expr {$fire + 20e-12}] 1.8 [expr {$t + 4e-9}] 1.8 [expr {$t + 4.04e-9}] 0] \
        blb [list $t 1.8 $fire [expr {1.8 - $split}] [expr {$t + 1e-9}] $low [expr {$t + 4.2e-9}] $low [expr {$t + 5e-9}] 1.8] \
        q1 [step 0 1.8 [expr {$t + $access}]]]
}
proc merge_read {signals read} {
    dict for {name points} $read {
        if {$name eq "q1" || [dict get $signals $name] eq [level 0] || [dict get $signals $name] eq [level 1]} {
            dict set signals $name $points
        } else {
            dict set signals $name [concat [dict get $signals $name] [lrange $points 0 end]]
        }
    }
    return $signals
}
proc ops {args} {
    set ops {}
    foreach {kind edge value} $args {
        lappend ops [dict create kind $kind address 15 value $value edge $edge phase 1]
    }
    return $ops
}

test macro-1 {known answer: access, split, swing, codes and calibration cycles} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    set got [figures::macro [table $signals 6] [columns] [ops W 4 2 R 5 2] $vdd 2]
    list [format %.3f [dict get $got access_ns]] [format %.1f [dict get $got dv_sae_mv]] \
        [format %.1f [dict get $got read_swing_mv]] [dict get $got errors] [dict get $got final_code] \
        [dict get $got first_pass_code] [dict get $got cal_cycles] [dict get $got cal_fail]
} -result {1.234 150.0 400.0 0 8 6 6 0}

test macro-2 {a wrong read bit and a Q move during a write are errors} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    dict set signals q0 [list 0 0 [expr {[edge 4] + 1e-9}] 0 [expr {[edge 4] + 1.1e-9}] 1.8 [expr {[edge 4] + 2e-9}] 1.8 [expr {[edge 4] + 2.1e-9}] 0]
    set got [figures::macro [table $signals 6] [columns] [ops W 4 2 R 5 3] $vdd 2]
    dict get $got errors
} -result {2}

test macro-3 {the worst access and the least split, in both orders} -body {
    set one [merge_read [base] [read_at 5 1.0e-9 0.120 1.4]]
    set one [merge_read $one [dict create q1 [list 0 0 [expr {[edge 5] + 1.0e-9}] 0 [expr {[edge 5] + 1.04e-9}] 1.8 [expr {[edge 7] + 1.5e-9}] 1.8 [expr {[edge 7] + 1.54e-9}] 0]]]
    set late [read_at 7 1.5e-9 0.200 1.2]
    dict set one sae [concat [dict get $one sae] [dict get $late sae]]
    dict set one blb [concat [dict get $one blb] [dict get $late blb]]
    set first [figures::macro [table $one 8] [columns] [ops R 5 2 R 7 0] $vdd 2]
    set two [merge_read [base] [read_at 5 1.5e-9 0.200 1.2]]
    set two [merge_read $two [dict create q1 [list 0 0 [expr {[edge 5] + 1.5e-9}] 0 [expr {[edge 5] + 1.54e-9}] 1.8 [expr {[edge 7] + 1.0e-9}] 1.8 [expr {[edge 7] + 1.04e-9}] 0]]]
    set late [read_at 7 1.0e-9 0.120 1.4]
    dict set two sae [concat [dict get $two sae] [dict get $late sae]]
    dict set two blb [concat [dict get $two blb] [dict get $late blb]]
    set second [figures::macro [table $two 8] [columns] [ops R 5 2 R 7 0] $vdd 2]
    list [format %.2f [dict get $first access_ns]] [format %.0f [dict get $first dv_sae_mv]] [format %.0f [dict get $first read_swing_mv]] \
        [format %.2f [dict get $second access_ns]] [format %.0f [dict get $second dv_sae_mv]] [format %.0f [dict get $second read_swing_mv]]
} -result {1.52 120 600 1.52 120 600}

test macro-4 {access counts from the rising clock edge, not the falling one} -body {
    set signals [merge_read [base] [read_at 5 4.5e-9 0.150 1.4]]
    set got [figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2]
    format %.2f [dict get $got access_ns]
} -result {4.50}

test macro-5 {a failed calibration gives no cycle count} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    dict set signals fail [level 1]
    set got [figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2]
    list [dict get $got cal_fail] [dict exists $got cal_cycles]
} -result {1 0}

test macro-6 {a read without sense enable leaves the split unmeasured} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    dict set signals sae [level 0]
    set got [figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2]
    list [dict exists $got dv_sae_mv] [dict get $got unsensed_reads]
} -result {0 1}

test macro-7 {a missing column fails} -body {
    set map [columns]
    dict unset map sae
    figures::macro [table [base] 6] $map [ops R 5 2] $vdd 2
} -returnCodes error -match glob -result {*no column is given for sae*}

test macro-8 {a clock with too few edges fails} -body {
    set signals [base]
    dict set signals clk [clock 3]
    figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2
} -returnCodes error -match glob -result {*rising edges*}

test macro-9 {a code bus bit between the rails fails} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    dict set signals code2 {0 0.9}
    figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test macro-10 {cycles count from the release after the assertion, not from the start-up rise} -body {
    set signals [merge_read [base] [read_at 5 1.234e-9 0.150 1.4]]
    dict set signals rst_n [reset [expr {[edge 4] + 1e-9}]]
    dict get [figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2] cal_cycles
} -result {4}

test macro-11 {a reset that is never asserted fails} -body {
    set signals [base]
    dict set signals rst_n [step 0 1.8 [expr {[edge 2] + 1e-9}]]
    figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2
} -returnCodes error -match glob -result {*never asserted*}

test macro-12 {a reset that is never released fails} -body {
    set signals [base]
    dict set signals rst_n {0 1.8 0.98e-9 1.8 1.02e-9 0}
    figures::macro [table $signals 6] [columns] [ops R 5 2] $vdd 2
} -returnCodes error -match glob -result {*never released*}

cleanupTests
