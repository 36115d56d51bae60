package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts sweep_figures.tcl]

# synthetic waveforms: each signal a list of {time value} breakpoints, joined by straight lines
proc edge {n} {return [sweep::edge_time $n]}
proc clock {last} {
    set points {0 0}
    for {set n 0} {$n <= $last} {incr n} {
        set t [edge $n]
        lappend points [expr {$t - 50e-12}] 0 [expr {$t + 50e-12}] 1.8 [expr {$t + 3.95e-9}] 1.8 [expr {$t + 4.05e-9}] 0
    }
    return $points
}
proc level {value} {return [list 0 [expr {$value ? 1.8 : 0}]]}
proc table {signals stop} {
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
    foreach role {clk sae wl bl blb so sob q0 q1} {
        dict set map $role $role
    }
    return $map
}
proc planned {last} {
    set times {}
    for {set n 0} {$n <= $last} {incr n} {
        lappend times [edge $n]
    }
    return $times
}
# two bits wide, bit 1 the probed column: AAAA gives q1 = 1, q0 = 0; 5555 the reverse
proc ops {} {
    return [list \
        [dict create kind W address 15 value 0xAAAA code 3 edge 1] \
        [dict create kind R address 15 value 0xAAAA code 3 edge 2] \
        [dict create kind W address 15 value 0x5555 code 3 edge 3] \
        [dict create kind R address 15 value 0x5555 code 3 edge 4]]
}
proc at {edge ps} {return [expr {[edge $edge] + $ps * 1e-12}]}
# read at edge 2 of AAAA: wordline 300 ps after the clock, SAE at 500 ps with BL - BLB = 200 mV and
# SO - SOB = 100 mV, wordline off 60 ps after SAE, BLB down to 1.5 V; q0 falls at 900 ps and q1 rises
# at 1000 ps. Read at edge 4 of 5555: wordline at 310 ps, SAE at 450 ps with BLB - BL = 150 mV
# and SOB - SO = 40 mV, wordline off 90 ps after SAE, BL down to 1.6 V; q0 rises at 800 ps, and q1
# stays high: one error.
proc base {} {
    set pulse {{edge on off} {
        list 0 0 [at $edge [expr {$on - 10}]] 0 [at $edge [expr {$on + 10}]] 1.8 [at $edge [expr {$off - 10}]] 1.8 [at $edge [expr {$off + 10}]] 0
    }}
    return [dict create clk [clock 5] \
        wl [concat [apply $pulse 2 300 560] [lrange [apply $pulse 4 310 540] 2 end]] \
        sae [concat [apply $pulse 2 500 4000] [lrange [apply $pulse 4 450 4000] 2 end]] \
        bl [list 0 1.8 [at 4 310] 1.8 [at 4 450] 1.65 [at 4 600] 1.6 [at 4 4200] 1.6 [at 4 5000] 1.8] \
        blb [list 0 1.8 [at 2 300] 1.8 [at 2 500] 1.6 [at 2 600] 1.5 [at 2 4200] 1.5 [at 2 5000] 1.8] \
        so [list 0 1.8] \
        sob [list 0 1.8 [at 2 300] 1.8 [at 2 500] 1.7 [at 2 700] 0 [at 2 4100] 0 [at 2 4300] 1.8 \
            [at 4 450] 1.8 [at 4 451] 1.8] \
        q0 [list 0 1.8 [at 2 890] 1.8 [at 2 910] 0 [at 4 790] 0 [at 4 810] 1.8] \
        q1 [list 0 0 [at 2 990] 0 [at 2 1010] 1.8]]
}
proc with_so {signals} {
    # SO falls against SOB on the 5555 read: SOB - SO = 40 mV at SAE
    dict set signals so [list 0 1.8 [at 4 310] 1.8 [at 4 450] 1.76 [at 4 650] 0 [at 4 4100] 0 [at 4 4300] 1.8]
    return $signals
}
proc rounded {reads} {
    set out {}
    foreach read $reads {
        set line {}
        dict for {key value} $read {
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.4g $value]
            }
            lappend line $key $value
        }
        lappend out $line
    }
    return $out
}
proc measure {signals {ops {}}} {
    if {$ops eq ""} {
        set ops [ops]
    }
    set table [table $signals [edge 6]]
    return [rounded [sweep::reads $table [columns] $ops 1.8 [planned 5] 2 1]]
}

test reads-1 {each read's figures, the split signed as the data should give it} -body {
    measure [with_so [base]]
} -result {{word 0xAAAA code 3 clk_wl_ps 300 clk_sae_ps 500 dv_bl_mv 200 dv_so_mv 100 sae_minus_wl_ps 200 wl_close_ps 60 swing_mv 300 access_ns 1 errors 0 pass 1} {word 0x5555 code 3 clk_wl_ps 310 clk_sae_ps 450 dv_bl_mv 150 dv_so_mv 40 sae_minus_wl_ps 140 wl_close_ps 90 swing_mv 200 access_ns 0.8 errors 1 pass 0}}

test reads-2 {a read against the data gives a negative split} -body {
    set signals [with_so [base]]
    # the AAAA read's bitlines swapped: BL falls, BLB stays
    dict set signals bl [list 0 1.8 [at 2 300] 1.8 [at 2 500] 1.6 [at 2 600] 1.5 [at 2 4200] 1.5 [at 2 5000] 1.8 \
        [at 4 310] 1.8 [at 4 450] 1.65 [at 4 600] 1.6 [at 4 4200] 1.6 [at 4 5000] 1.8]
    dict set signals blb [list 0 1.8]
    lmap read [measure $signals] {dict get $read dv_bl_mv}
} -result {-200 150}

test reads-3 {SAE before the wordline gives a negative lead} -body {
    set signals [with_so [base]]
    dict set signals sae [list 0 0 [at 2 240] 0 [at 2 260] 1.8 [at 2 3990] 1.8 [at 2 4010] 0 [at 4 440] 0 [at 4 460] 1.8]
    dict get [lindex [measure $signals] 0] sae_minus_wl_ps
} -result {-50}

test reads-4 {a wordline that never rises leaves its figures out, not zero} -body {
    set signals [with_so [base]]
    dict set signals wl [list 0 0 [at 4 300] 0 [at 4 320] 1.8 [at 4 530] 1.8 [at 4 550] 0]
    set read [lindex [measure $signals] 0]
    list [dict exists $read clk_wl_ps] [dict exists $read sae_minus_wl_ps] [dict exists $read wl_close_ps] [dict get $read clk_sae_ps]
} -result {0 0 0 500}

test reads-5 {SAE that never fires leaves the splits out} -body {
    set signals [with_so [base]]
    dict set signals sae [list 0 0 [at 4 440] 0 [at 4 460] 1.8]
    set read [lindex [measure $signals] 0]
    list [dict exists $read dv_bl_mv] [dict exists $read dv_so_mv] [dict exists $read clk_sae_ps] [dict get $read errors]
} -result {0 0 0 0}

test reads-6 {access is the last bit to move; a bit that stays is an error and no access} -body {
    set signals [with_so [base]]
    dict set signals q1 [list 0 0]
    set read [lindex [measure $signals] 0]
    list [dict get $read access_ns] [dict get $read errors] [dict get $read pass]
} -result {0.9 1 0}

test reads-7 {a missing column fails} -body {
    set signals [with_so [base]]
    dict unset signals sob
    measure $signals
} -returnCodes error -match glob -result {*no column sob*}

test reads-8 {a clock edge away from the plan fails} -body {
    set signals [with_so [base]]
    dict set signals clk [list 0 0 [expr {[edge 0] + 3e-9}] 0 [expr {[edge 0] + 3.1e-9}] 1.8 [expr {[edge 0] + 4e-9}] 1.8 \
        [expr {[edge 0] + 4.1e-9}] 0 {*}[lrange [clock 5] 10 end]]
    measure $signals
} -returnCodes error -match glob -result {*clock edge 0*}

test reads-9 {too few clock edges fail} -body {
    set signals [with_so [base]]
    dict set signals clk [lrange [clock 5] 0 17]
    measure $signals
} -returnCodes error -match glob -result {*rising edges*}

# read dicts for the calibration: code c of word w passes where pass says, with the split
# dv(c) = step(w) * (c - 5), SAE 50 ps later a code from 900 ps, the wordline at 1000 ps
proc fake {passing {steps {0xAAAA 60 0x5555 70}} {extra {}}} {
    set reads {}
    for {set code 0} {$code < 16} {incr code} {
        foreach word {0xAAAA 0x5555} {
            set read [dict create code $code word $word clk_wl_ps 1000 clk_sae_ps [expr {900 + 50 * $code}] \
                dv_bl_mv [expr {[dict get $steps $word] * ($code - 5)}] dv_so_mv [expr {[dict get $steps $word] * ($code - 5) / 2}] \
                swing_mv 400 access_ns 1.5 wl_close_ps 80]
            set pass [expr {$code in $passing}]
            dict set read errors [expr {$pass ? 0 : 3}]
            dict set read pass $pass
            if {[dict exists $extra $code,$word]} {
                set read [dict merge $read [dict get $extra $code,$word]]
            }
            lappend reads $read
        }
    }
    return $reads
}
proc range {from to} {
    set codes {}
    for {set c $from} {$c <= $to} {incr c} {
        lappend codes $c
    }
    return $codes
}

test calibration-1 {first pass, two codes of guard, the splits there and one code's split} -body {
    set result [sweep::calibration [fake [range 6 15]]]
    dict with result {}
    list $first_pass_code $cal_code $cal_fail $dv_first_mv $dv_cal_mv $dv_so_cal_mv $code_split_mv $code_split_max_mv \
        $sae_minus_wl_below_ps $errors
} -result {6 8 0 60 180 90 60 70 150 0}

test calibration-2 {the least and largest split a code in either order of the words} -body {
    set result [sweep::calibration [fake [range 6 15] {0xAAAA 70 0x5555 60}]]
    list [dict get $result code_split_mv] [dict get $result code_split_max_mv] [dict get $result dv_cal_mv]
} -result {60 70 180}

test calibration-3 {the worst read at the calibrated code, in both orders} -body {
    set worst {}
    foreach {a b} {0xAAAA 0x5555 0x5555 0xAAAA} {
        set extra [dict create 8,$a {swing_mv 450 access_ns 1.7 wl_close_ps 95 clk_sae_ps 1290} 8,$b {swing_mv 420 access_ns 1.6 wl_close_ps 85}]
        set result [sweep::calibration [fake [range 6 15] {0xAAAA 60 0x5555 70} $extra]]
        lappend worst [dict get $result read_swing_mv] [dict get $result access_ns] [dict get $result wl_close_ps]
    }
    set worst
} -result {450 1.7 95 450 1.7 95}

test calibration-4 {SAE below the first pass, the earlier word of the two, in both orders} -body {
    set early {}
    foreach {a b} {0xAAAA 0x5555 0x5555 0xAAAA} {
        set extra [dict create 5,$a {clk_sae_ps 1120 clk_wl_ps 1010} 5,$b {clk_sae_ps 1140 clk_wl_ps 1000}]
        lappend early [dict get [sweep::calibration [fake [range 6 15] {0xAAAA 60 0x5555 70} $extra]] sae_minus_wl_below_ps]
    }
    set early
} -result {110 110}

test calibration-5 {below the first pass with no wordline, its rise in the first pass's read} -body {
    set extra [dict create 5,0xAAAA {clk_sae_ps 980} 6,0xAAAA {clk_wl_ps 1040}]
    set reads [lmap read [fake [range 6 15] {0xAAAA 60 0x5555 70} $extra] {
        if {[dict get $read code] == 5 && [dict get $read word] eq "0xAAAA"} {
            dict unset read clk_wl_ps
        }
        set read
    }]
    dict get [sweep::calibration $reads] sae_minus_wl_below_ps
} -result {-60}

test calibration-6 {the controller's search, not the lowest pass, sets the first pass} -body {
    set result [sweep::calibration [fake [concat 3 4 5 6 7 [range 9 15]]]]
    list [dict get $result first_pass_code] [dict get $result cal_code] [dict get $result lowest_pass_code] \
        [dict get $result passes_below_first] [dict get $result fails_above_first] [dict get $result passing_codes]
} -result {9 11 3 5 0 12}

test calibration-7 {the calibrated code stops at 15} -body {
    set result [sweep::calibration [fake {14 15}]]
    list [dict get $result first_pass_code] [dict get $result cal_code] [dict get $result cal_fail]
} -result {14 15 0}

test calibration-8 {a calibrated code that fails is a failed calibration, with its errors} -body {
    set result [sweep::calibration [fake [concat 5 6 [range 8 15]]]]
    list [dict get $result first_pass_code] [dict get $result cal_code] [dict get $result cal_fail] [dict get $result errors] \
        [dict get $result fails_above_first]
} -result {5 7 1 6 1}

test calibration-9 {no passing code: a failed calibration and no code figures} -body {
    sweep::calibration [fake {}]
} -result {passing_codes 0 cal_fail 1}

test calibration-10 {a split missing at the calibrated code leaves its figures out} -body {
    set reads [lmap read [fake [range 6 15]] {
        if {[dict get $read code] == 8 && [dict get $read word] eq "0x5555"} {
            dict unset read dv_bl_mv
        }
        set read
    }]
    set result [sweep::calibration $reads]
    list [dict exists $result dv_cal_mv] [dict exists $result code_split_mv] [dict exists $result code_split_max_mv] [dict get $result dv_first_mv]
} -result {0 0 0 60}

test calibration-11 {a code without both words fails} -body {
    sweep::calibration [lrange [fake [range 6 15]] 0 end-1]
} -returnCodes error -match glob -result {*code 15 has reads of*}

test calibration-12 {a code with one word twice fails} -body {
    set reads [fake [range 6 15]]
    lset reads 1 [dict replace [lindex $reads 1] word 0xAAAA]
    sweep::calibration $reads
} -returnCodes error -match glob -result {*code 0 has reads of*}

test operations-1 {the sweep: a write of the other word before each read, every code, both words} -body {
    set ops [sweep::operations]
    list [llength $ops] [lrange $ops 0 3] [sweep::last_edge $ops]
} -result {64 {{kind W address 15 value 43690 code 0 edge 1} {kind R address 15 value 43690 code 0 edge 2} {kind W address 15 value 21845 code 0 edge 3} {kind R address 15 value 21845 code 0 edge 4}} 65}

test operations-2 {the short sweep: the same order at the codes given only} -body {
    set ops [sweep::operations {4 5}]
    list [llength $ops] [lmap op $ops {list [dict get $op kind] [format 0x%04X [dict get $op value]] [dict get $op code] [dict get $op edge]}] [sweep::last_edge $ops]
} -result {8 {{W 0xAAAA 4 1} {R 0xAAAA 4 2} {W 0x5555 4 3} {R 0x5555 4 4} {W 0xAAAA 5 5} {R 0xAAAA 5 6} {W 0x5555 5 7} {R 0x5555 5 8}} 9}

test window-1 {two codes below and three above the recorded first pass, clipped to 0..15} -body {
    lmap first {3 0 1 2 12 13 15} {sweep::window $first}
} -result {{1 6} {0 3} {0 4} {0 5} {10 15} {11 15} {13 15}}

test window-2 {a recorded first pass that is no code fails} -body {
    lmap first {16 -1 3.5 x {}} {
        catch {sweep::window $first} problem
        string match "*is no code 0..15*" $problem
    }
} -result {1 1 1 1 1}

# the short sweep reads its first pass from make calsweep's points record
set points "# made by a test
corner,process,vdd,temp,extreme,status,first_pass_code,cal_code,cal_fail,cpu_s
tt,tt,1.8,25,,ok,4,6,0,381.4
tt,tt,1.62,-40,low,ok,7,9,0,433.8
tt,tt,1.98,85,high,run failed: ngspice crashed,,,,
ss_cold,ss,1.62,-40,low,ok,9,11,0,400.1
ss_cold,ss,1.98,85,high,ok,,,1,390
"

test record-1 {the first pass of the row at the run's process, supply and temperature} -body {
    set path [makeFile $points points.csv]
    list [sweep::recorded_first $path tt 1.8 25] [sweep::recorded_first $path tt 1.62 -40] \
        [sweep::recorded_first $path ss 1.62 -40] [sweep::recorded_first $path tt 1.80 25.0]
} -result {4 7 9 4}

test record-2 {the same point in the other order of the rows} -body {
    set lines [split [string trim $points] \n]
    set path [makeFile [join [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]] \n] points.csv]
    list [sweep::recorded_first $path tt 1.8 25] [sweep::recorded_first $path tt 1.62 -40] [sweep::recorded_first $path ss 1.62 -40]
} -result {4 7 9}

test record-3 {a missing record fails} -body {
    sweep::recorded_first /nonexistent/calsweep_points.csv tt 1.8 25
} -returnCodes error -result {sweep: no readable file /nonexistent/calsweep_points.csv}

test record-4 {a point with no row fails} -body {
    sweep::recorded_first [makeFile $points points.csv] ff 1.98 85
} -returnCodes error -match glob -result {*has no row for process ff, 1.98 V, 85 C*}

test record-5 {a point whose run failed has no ok row, and fails} -body {
    sweep::recorded_first [makeFile $points points.csv] tt 1.98 85
} -returnCodes error -match glob -result {*has no ok row for process tt, 1.98 V, 85 C (its run: run failed: ngspice crashed)*}

test record-6 {an ok row with no first pass fails} -body {
    sweep::recorded_first [makeFile $points points.csv] ss 1.98 85
} -returnCodes error -match glob -result {*gives no first pass for process ss, 1.98 V, 85 C*}

test record-7 {two ok rows for one point fail} -body {
    sweep::recorded_first [makeFile "$points[string map {,4,6, ,5,7,} [lindex [split $points \n] 2]]\n" points.csv] tt 1.8 25
} -returnCodes error -match glob -result {*2 ok rows for process tt, 1.8 V, 25 C*}

test record-8 {a garbled record fails: short line, no number, no code, no column, no rows, no status} -body {
    set lines [split [string trim $points] \n]
    set out {}
    foreach {what from to} [list short ,381.4 {} vdd 1.62,-40,low 1.6x,-40,low code ,ok,7, ,ok,7.5, \
            big ,ok,7, ,ok,16, status ,ok,9, ,,9,] {
        catch {sweep::recorded_first [makeFile [string map [list $from $to] $points] points.csv] tt 1.8 25} problem
        lappend out $what $problem
    }
    catch {sweep::recorded_first [makeFile [string map {first_pass_code first} $points] points.csv] tt 1.8 25} problem
    lappend out column $problem
    catch {sweep::recorded_first [makeFile [join [lrange $lines 0 1] \n] points.csv] tt 1.8 25} problem
    lappend out rows $problem
    string map [list [file join [temporaryDirectory] points.csv] RECORD] $out
} -result {short {sweep: RECORD line 3 has 9 fields, not 10} vdd {sweep: RECORD line 4: vdd '1.6x' is not a number} code {sweep: RECORD line 4: first_pass_code '7.5' is no code 0..15} big {sweep: RECORD line 4: first_pass_code '16' is no code 0..15} status {sweep: RECORD line 6 has no status} column {sweep: RECORD has no column first_pass_code} rows {sweep: RECORD holds no points}}

# the reads of the codes low..high only, as the short sweep makes them
proc within {reads low high} {
    set kept {}
    foreach read $reads {
        if {[dict get $read code] >= $low && [dict get $read code] <= $high} {
            lappend kept $read
        }
    }
    return $kept
}

test windowed-1 {first pass and calibrated code within the window, the same figures as the full sweep} -body {
    set reads [fake [range 6 15]]
    set short [sweep::windowed [within $reads 4 9] 4 9]
    set full [sweep::calibration $reads]
    set same {}
    foreach name {first_pass_code cal_code cal_fail dv_first_mv dv_cal_mv dv_so_cal_mv code_split_mv code_split_max_mv sae_minus_wl_below_ps read_swing_mv wl_close_ps access_ns errors} {
        lappend same [expr {[dict get $short $name] == [dict get $full $name]}]
    }
    list [dict get $short window_low] [dict get $short window_high] [dict get $short first_pass_code] [dict get $short cal_code] \
        [dict get $short cal_fail] [dict get $short dv_first_mv] [dict get $short dv_cal_mv] [dict get $short code_split_mv] \
        [dict get $short sae_minus_wl_below_ps] [dict get $short errors] $same
} -result {4 9 6 8 0 60 180 60 150 0 {1 1 1 1 1 1 1 1 1 1 1 1 1}}

test windowed-2 {the worst over both words in the window, unequal values in both orders} -body {
    set out {}
    foreach {a b} {0xAAAA 0x5555 0x5555 0xAAAA} {
        set extra [dict create 8,$a {swing_mv 450 access_ns 1.7 wl_close_ps 95 dv_bl_mv 170} 8,$b {swing_mv 420 access_ns 1.6 wl_close_ps 85} \
            5,$a {clk_sae_ps 1120 clk_wl_ps 1010} 5,$b {clk_sae_ps 1140 clk_wl_ps 1000}]
        set steps [dict create $a 60 $b 70]
        set result [sweep::windowed [within [fake [range 6 15] $steps $extra] 4 9] 4 9]
        lappend out [lmap name {dv_cal_mv code_split_mv code_split_max_mv read_swing_mv access_ns wl_close_ps sae_minus_wl_below_ps} {
            format %.4g [dict get $result $name]
        }]
    }
    set out
} -result {{170 50 70 450 1.7 95 110} {170 50 70 450 1.7 95 110}}

test windowed-3 {a calibrated code that fails in the window is a failed calibration, with its errors} -body {
    set result [sweep::windowed [within [fake {3 4 6 7}] 1 6] 1 6]
    list [dict get $result first_pass_code] [dict get $result cal_code] [dict get $result cal_fail] [dict get $result errors]
} -result {3 5 1 6}

test windowed-4 {the lowest code of the window passing fails: the first pass is not found} -body {
    sweep::windowed [within [fake [range 4 15]] 4 9] 4 9
} -returnCodes error -match glob -result {*code 4, the lowest of the window 4..9, already passes*}

test windowed-5 {no passing code in the window fails} -body {
    sweep::windowed [within [fake [range 10 15]] 4 9] 4 9
} -returnCodes error -match glob -result {*no code of the window 4..9 passes*}

test windowed-6 {a calibrated code above the window fails} -body {
    sweep::windowed [within [fake [range 8 15]] 4 9] 4 9
} -returnCodes error -match glob -result {*calibrated code 10 or the code below it lies outside the window 4..9*}

test windowed-7 {the controller's search within the window, not the lowest pass, sets the first pass} -body {
    # lo 2, hi 8: code 5 fails, so the search goes on above it and never looks at code 3
    sweep::windowed [within [fake {3 6 7}] 2 7] 2 7
} -returnCodes error -match glob -result {*calibrated code 8 or the code below it lies outside the window 2..7 (first pass 6*}

test windowed-8 {a calibrated code above 15 fails} -body {
    sweep::windowed [within [fake {14 15}] 13 15] 13 15
} -returnCodes error -match glob -result {*first pass 14 leaves the calibrated code 16 above 15*}

test windowed-9 {a code of the window without its reads fails} -body {
    sweep::windowed [within [fake [range 6 15]] 4 8] 4 9
} -returnCodes error -match glob -result {*code 9 has reads of {}*}

# the bench itself stops before any simulation when the record can't give a window
proc short_bench {record} {
    set status [catch {exec env SIGNOFF_DIR=[file join [temporaryDirectory] none] SIGNOFF_HEADER=h SIGNOFF_NETLIST=n \
        SIGNOFF_VDD=1.62 SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_TEMP=-40 tclsh benches/sweep.tcl short {*}$record} out options]
    list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] [string map [list [temporaryDirectory]/ {}] $out]
}

test bench-1 {the short bench: a point with no ok row exits non-zero, saying why} -body {
    short_bench [makeFile [string map {ss,1.62,-40,low,ok ss,1.62,-40,low,failed} $points] points.csv]
} -result {1 {sweep: points.csv has no ok row for process ss, 1.62 V, -40 C (its run: failed); rerun make calsweep}}

test bench-2 {the short bench: a missing record exits non-zero} -body {
    short_bench /nonexistent/calsweep_points.csv
} -result {1 {sweep: no readable file /nonexistent/calsweep_points.csv}}

test bench-3 {the bench takes short and a record, nothing else} -body {
    short_bench [list points.csv extra]
} -result {2 {sweep: usage: tclsh benches/sweep.tcl [short [RECORD] | codes CODE ...]}}

proc codes_bench {codes} {
    set status [catch {exec env SIGNOFF_DIR=[file join [temporaryDirectory] none] SIGNOFF_HEADER=h SIGNOFF_NETLIST=n \
        SIGNOFF_VDD=1.62 SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_TEMP=-40 tclsh benches/sweep.tcl codes {*}$codes} out options]
    list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $out
}

test bench-4 {codes: a code outside 0..15 or not a number exits with a usage error} -body {
    list [codes_bench {5 16}] [codes_bench {-1}] [codes_bench {5 x}]
} -result {{2 {sweep: code 16 is not 0 to 15}} {2 {sweep: code -1 is not 0 to 15}} {2 {sweep: code x is not 0 to 15}}}

test bench-5 {codes with no code is a usage error} -body {
    codes_bench {}
} -result {2 {sweep: usage: tclsh benches/sweep.tcl [short [RECORD] | codes CODE ...]}}

test csv-1 {the table reads back as it was written, absent figures absent} -body {
    set reads [fake {6 7}]
    set read [lindex $reads 0]
    dict unset read wl_close_ps
    lset reads 0 $read
    set path [makeFile "# test\n[join [sweep::csv_lines $reads {corner tt vdd 1.8}] \n]" reads.csv]
    set back [sweep::csv_read $path]
    list [llength $back] [lindex $back 0] [dict get [lindex $back 13] dv_bl_mv]
} -result {32 {corner tt vdd 1.8 code 0 word 0xAAAA clk_wl_ps 1000 clk_sae_ps 900 dv_bl_mv -300 dv_so_mv -150 swing_mv 400 access_ns 1.5 errors 3 pass 0} 70}

test csv-2 {a line with fields too few fails, named by its line in the file} -body {
    sweep::csv_read [makeFile "# test\n[join [sweep::csv_lines [fake {6}]] \n]\n3,0xAAAA" reads.csv]
} -returnCodes error -match glob -result {*reads.csv line 35 has 2 fields, not 12}

test csv-3 {a figure that is no number fails} -body {
    set lines [sweep::csv_lines [fake {6}]]
    lset lines 1 [string map {,400, ,abc,} [lindex $lines 1]]
    sweep::csv_read [makeFile [join $lines \n] reads.csv]
} -returnCodes error -match glob -result {*swing_mv 'abc' is not a number*}

test csv-4 {a table without a column of the sweep fails} -body {
    sweep::csv_read [makeFile "code,word,errors,pass\n0,0xAAAA,0,1\n" reads.csv]
} -returnCodes error -match glob -result {*has no column clk_wl_ps*}

test csv-5 {a missing file fails} -body {
    sweep::csv_read /nonexistent/reads.csv
} -returnCodes error -result {sweep: no readable file /nonexistent/reads.csv}

test csv-6 {a file of comments only holds no table, and a header alone no reads} -body {
    set out {}
    foreach text [list "# test\n\n" "# test\n[lindex [sweep::csv_lines {}] 0]\n"] {
        catch {sweep::csv_read [makeFile $text reads.csv]} problem
        lappend out [string map [list [file join [temporaryDirectory] reads.csv] TABLE] $problem]
    }
    set out
} -result {{sweep: TABLE holds no table} {sweep: TABLE holds no reads}}

# the reader under all the CSV tables: rows by their line in the file, empty fields kept
test csv-7 {the rows of a table with their line numbers, comments and blank lines at its head passed over} -body {
    sweep::csv_rows [makeFile "# one\n\n# two\na,b,c\n1,,x\n,2,\n" rows.csv] {c a}
} -result {5 {a 1 b {} c x} 6 {a {} b 2 c {}}}

test csv-8 {the reader fails on a missing file, a missing column and a line with too many fields} -body {
    set out {}
    catch {sweep::csv_rows /nonexistent/rows.csv {a}} problem
    lappend out $problem
    catch {sweep::csv_rows [makeFile "a,b\n1,2\n" rows.csv] {a c}} problem
    lappend out $problem
    catch {sweep::csv_rows [makeFile "a,b\n1,2\n1,2,3\n" rows.csv] {a}} problem
    lappend out $problem
    string map [list [file join [temporaryDirectory] rows.csv] TABLE] $out
} -result {{sweep: no readable file /nonexistent/rows.csv} {sweep: TABLE has no column c} {sweep: TABLE line 3 has 3 fields, not 2}}

# four corners as limits::corners reads them (scripts/limits.tcl, tests/limits.test)
set corners [list [dict create name tt process tt vdd 1.8 temp 25] \
    [dict create name ss_cold process ss vdd 1.62 temp -40 res high] \
    [dict create name fs_hot process fs vdd 1.62 temp 85] [dict create name ff_hot process ff vdd 1.98 temp 85]]

test points-1 {every corner, and each process at both extremes once} -body {
    lmap point [sweep::points $corners] {dict values $point}
} -result {{tt tt 1.8 25 {}} {ss_cold ss 1.62 -40 low} {fs_hot fs 1.62 85 {}} {ff_hot ff 1.98 85 high} {tt tt 1.62 -40 low} {tt tt 1.98 85 high} {ss_cold ss 1.98 85 high} {fs_hot fs 1.62 -40 low} {fs_hot fs 1.98 85 high} {ff_hot ff 1.62 -40 low}}

# points of one process: calibrated at code 8 at the high extreme (first pass 6) and code 11 at
# the low one (first pass 9)
proc process {name high low} {
    return [list [dict create process $name extreme high vdd 1.98 temp 85 reads $high] \
        [dict create process $name extreme low vdd 1.62 temp -40 reads $low]]
}

test drift-1 {the code of one extreme read at the other, both ways} -body {
    set pairs [sweep::drift_pairs [process tt [fake [range 6 15]] [fake [range 9 15] {0xAAAA 40 0x5555 30}]]]
    lmap pair $pairs {dict values $pair}
} -result {{tt high low 1.98 85 1.62 -40 8 0 6 90} {tt low high 1.62 -40 1.98 85 11 1 0 360}}

test drift-2 {the worst pair: a failing one before the least split, in both orders} -body {
    set points [concat [process tt [fake [range 6 15]] [fake [range 8 15] {0xAAAA 20 0x5555 20}]] [process ss [fake [range 6 15]] [fake [range 9 15]]]]
    set forward [sweep::worst_pair [sweep::drift_pairs $points]]
    set backward [sweep::worst_pair [lreverse [sweep::drift_pairs $points]]]
    list [dict get $forward process] [dict get $forward from] [dict get $backward process] [dict get $backward from]
} -result {ss high ss high}

test drift-3 {among passing pairs the least split is worst, in both orders} -body {
    set pairs [list [dict create process tt from high to low code 8 pass 1 dv_mv 140] [dict create process ss from low to high code 9 pass 1 dv_mv 120]]
    list [dict get [sweep::worst_pair $pairs] process] [dict get [sweep::worst_pair [lreverse $pairs]] process]
} -result {ss ss}

test drift-4 {a pair with no passing code at its source is never worst, in both orders} -body {
    # ss high finds no code, so its pair is not measured; ss low's code 8 fails at ss high
    set points [concat [process tt [fake [range 6 15]] [fake [range 8 15]]] [process ss [fake {}] [fake [range 6 15]]]]
    set pairs [sweep::drift_pairs $points]
    lmap order [list $pairs [lreverse $pairs]] {
        set worst [sweep::worst_pair $order]
        list [dict get $worst process] [dict get $worst from] [dict get $worst code] [dict get $worst pass] [dict get $worst dv_mv]
    }
} -result {{ss low 8 0 180} {ss low 8 0 180}}

test drift-6 {a pair whose target never ran has a code but no figures, and is never worst, in both orders} -body {
    # ss low never ran: ss high's code 8 has nowhere to be read, and ss low gives no code
    set points [concat [process tt [fake [range 6 15]] [fake [range 9 15] {0xAAAA 40 0x5555 30}]] \
        [list [dict create process ss extreme high vdd 1.98 temp 85 reads [fake [range 6 15]]] \
            [dict create process ss extreme low vdd 1.62 temp -40]]]
    set pairs [sweep::drift_pairs $points]
    set out [list [lmap pair $pairs {dict keys $pair}]]
    foreach order [list $pairs [lreverse $pairs]] {
        set worst [sweep::worst_pair $order]
        lappend out [list [dict get $worst process] [dict get $worst from] [dict get $worst pass] [dict get $worst dv_mv]]
    }
    set out
} -result {{{process from to from_vdd from_temp to_vdd to_temp code pass errors dv_mv} {process from to from_vdd from_temp to_vdd to_temp code pass errors dv_mv} {process from to from_vdd from_temp to_vdd to_temp code} {process from to from_vdd from_temp to_vdd to_temp}} {tt high 0 90} {tt high 0 90}}

test drift-7 {among measured pairs a failing one is worst, whatever its split, in both orders} -body {
    set pairs [list [dict create process tt from high to low code 8 pass 1 dv_mv 20] [dict create process ss from low to high code 9] \
        [dict create process ff from low to high code 7 pass 0 errors 2 dv_mv 150] [dict create process sf from high to low]]
    list [dict get [sweep::worst_pair $pairs] process] [dict get [sweep::worst_pair [lreverse $pairs]] process]
} -result {ff ff}

test drift-8 {no measured pair: none is worst, and the record marks none} -body {
    set points [concat [process tt [fake {}] [fake {}]] [list [dict create process ss extreme high vdd 1.98 temp 85]]]
    set pairs [sweep::drift_pairs $points]
    list [llength $pairs] [sweep::worst_pair $pairs] [sweep::worst_pair [lreverse $pairs]] [sweep::drift_lines $pairs]
} -result {4 {} {} {process,from_vdd,from_temp,code,to_vdd,to_temp,pass,errors,dv_mv,worst tt,1.98,85,,1.62,-40,,,,0 tt,1.62,-40,,1.98,85,,,,0 ss,,,,,,,,,0 ss,,,,,,,,,0}}

test drift-9 {the record marks the measured worst pair only, and reads back} -body {
    # ss low never ran; tt high's code 8 fails at tt low with a least split of 90 mV
    set points [concat [process tt [fake [range 6 15]] [fake [range 9 15] {0xAAAA 40.25 0x5555 30.5}]] \
        [list [dict create process ss extreme high vdd 1.98 temp 85 reads [fake [range 6 15]]] \
            [dict create process ss extreme low vdd 1.62 temp -40]]]
    set lines [sweep::drift_lines [sweep::drift_pairs $points]]
    set row [sweep::recorded_worst [makeFile "# made by a test\n[join $lines \n]\n" drift.csv]]
    list $lines [dict get $row process] [dict get $row code] [dict get $row to_vdd] [dict get $row dv_mv]
} -result {{process,from_vdd,from_temp,code,to_vdd,to_temp,pass,errors,dv_mv,worst tt,1.98,85,8,1.62,-40,0,6,91.5,1 tt,1.62,-40,11,1.98,85,1,0,360,0 ss,1.98,85,8,1.62,-40,,,,0 ss,1.62,-40,,1.98,85,,,,0} tt 8 1.62 91.5}

test coverage-1 {the header counts the points that ran and the points asked for} -body {
    set points {}
    foreach status {ok ok {run failed: ngspice crashed} ok ok {not run} {not run}} {
        lappend points [dict create corner tt status $status]
    }
    list [sweep::coverage $points 7] [sweep::coverage [lrange $points 0 4] 12] [sweep::coverage [lrange $points 5 6] 7] \
        [sweep::coverage [list [lindex $points 0]] 1]
} -result {{5 of 7 points ran, 1 of them failed} {5 of 5 points ran, 1 of them failed (the sweep has 12 points, 5 of them asked for)} {0 of 2 points ran (the sweep has 7 points, 2 of them asked for)} {1 of 1 points ran}}

test drift-5 {no pairs fails} -body {
    sweep::worst_pair {}
} -returnCodes error -match glob -result {*no drift pairs*}

# the macro in test mode with code 5 forced: DONE high, FAIL low, CODE = 0101
proc forced_columns {} {
    set map [columns]
    foreach role {done fail code0 code1 code2 code3} {
        dict set map $role $role
    }
    return $map
}
proc forced_signals {} {
    return [dict merge [with_so [base]] [dict create done [level 1] fail [level 0] \
        code0 [level 1] code1 [level 0] code2 [level 1] code3 [level 0]]]
}
proc forced {signals} {
    set ops [lmap op [ops] {dict remove $op code}]
    set table [table $signals [edge 6]]
    set result [sweep::forced $table [forced_columns] $ops 1.8 [planned 5] 5 2 1]
    dict map {key value} $result {expr {[string is integer -strict $value] ? $value : [format %.4g $value]}}
}

test forced-1 {test mode: errors over both reads, the least split, the slowest access} -body {
    forced [forced_signals]
} -result {code 5 errors 1 dv_mv 150 dv_so_mv 40 access_ns 1}

test forced-2 {CODE showing another code than the forced one fails} -body {
    set signals [forced_signals]
    dict set signals code1 [level 1]
    forced $signals
} -returnCodes error -match glob -result {*CODE shows 7, not the forced code 5*}

test forced-3 {a controller not done before the first operation fails} -body {
    set signals [forced_signals]
    dict set signals done [list 0 0 [at 1 100] 0 [at 1 200] 1.8]
    forced $signals
} -returnCodes error -match glob -result {*DONE is not high*}

test forced-4 {FAIL high fails} -body {
    set signals [forced_signals]
    dict set signals fail [list 0 0 [at 4 100] 0 [at 4 200] 1.8]
    forced $signals
} -returnCodes error -match glob -result {*FAIL is not low*}

set drift "# made by a test\nprocess,from_vdd,from_temp,code,to_vdd,to_temp,pass,errors,dv_mv,worst
tt,1.98,85,8,1.62,-40,1,0,140.5,0
tt,1.62,-40,11,1.98,85,0,16,-3.2,1
"

test recorded-1 {the worst pair of a drift record} -body {
    set row [sweep::recorded_worst [makeFile $drift drift.csv]]
    list [dict get $row process] [dict get $row code] [dict get $row to_vdd] [dict get $row to_temp] [dict get $row from_vdd]
} -result {tt 11 1.98 85 1.62}

test recorded-2 {a record with two worst pairs fails} -body {
    sweep::recorded_worst [makeFile [string map {140.5,0 140.5,1} $drift] drift.csv]
} -returnCodes error -match glob -result {*marks 2 pairs worst*}

test recorded-3 {a record with no worst pair fails} -body {
    sweep::recorded_worst [makeFile [string map {-3.2,1 -3.2,0} $drift] drift.csv]
} -returnCodes error -match glob -result {*drift.csv marks 0 pairs worst, not one (no pair was measured)}

test recorded-4 {a worst pair without a code fails} -body {
    sweep::recorded_worst [makeFile [string map {-40,11, -40,,} $drift] drift.csv]
} -returnCodes error -match glob -result {*has no code*}

test recorded-5 {a short line fails, named by its line in the file} -body {
    sweep::recorded_worst [makeFile [string map {,140.5,0 ,0} $drift] drift.csv]
} -returnCodes error -match glob -result {*drift.csv line 3 has 9 fields, not 10}

test recorded-6 {a missing record fails} -body {
    sweep::recorded_worst /nonexistent/drift.csv
} -returnCodes error -result {sweep: no readable file /nonexistent/drift.csv}

test recorded-7 {a record without the worst column fails} -body {
    sweep::recorded_worst [makeFile [string map {,worst ,mark} $drift] drift.csv]
} -returnCodes error -match glob -result {*drift.csv has no column worst}

test recorded-8 {a worst mark other than 0 or 1 fails} -body {
    sweep::recorded_worst [makeFile [string map {140.5,0 140.5,yes} $drift] drift.csv]
} -returnCodes error -match glob -result {*drift.csv line 3: worst is 'yes', not 0 or 1}

cleanupTests
