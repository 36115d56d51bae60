# figures of the macro bench from its waveforms and its operations (scripts/macro_pattern.tcl)
# columns: a dict from role (clk rst_n done fail sae bl blb q0.. code0.. first0..) to a table column
source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] macro_pattern.tcl]
namespace eval figures {
    # Q is read this long before the edge that follows the access
    variable sample_lead 0.1e-9
}

proc figures::signal {table columns role} {
    if {![dict exists $columns $role]} {
        error "figures: no column is given for $role"
    }
    return [waves::column $table [dict get $columns $role]]
}

# measured rising clock edges; edge n must lie within a quarter period of its planned time
proc figures::edges {table columns vdd last} {
    set times [waves::column $table time]
    set found [waves::crossings $times [figures::signal $table $columns clk] [expr {$vdd / 2}] rise]
    if {[llength $found] <= $last} {
        error "figures: the clock has [llength $found] rising edges, the operations need [expr {$last + 1}]"
    }
    set edges {}
    for {set n 0} {$n <= $last} {incr n} {
        set t [lindex $found $n]
        if {abs($t - [pattern::edge_time $n]) > $pattern::period / 4} {
            error "figures: clock edge $n at $t is not where the bench put it"
        }
        lappend edges $t
    }
    return $edges
}

# 1, 0 or x (between 20% and 80% of the supply)
proc figures::level {table columns role time vdd} {
    set v [waves::value_at [waves::column $table time] [figures::signal $table $columns $role] $time]
    return [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "x")}]
}

# the levels of a bus, lowest bit first
proc figures::levels {table columns bus width time vdd} {
    set levels {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend levels [figures::level $table $columns $bus$bit $time $vdd]
    }
    return $levels
}

proc figures::word {levels} {
    set value 0
    foreach level [lreverse $levels] {
        if {$level eq "x"} {
            error "figures: a bus bit is neither 0 nor 1"
        }
        set value [expr {2 * $value + $level}]
    }
    return $value
}

proc figures::bits {value width} {
    set bits {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend bits [expr {($value >> $bit) & 1}]
    }
    return $bits
}

# every figure that the waveforms give; a figure that can't be measured is left out, never zero
proc figures::macro {table columns ops vdd {width 16}} {
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set edges [figures::edges $table $columns $vdd [pattern::last_edge $ops]]
    set result [dict create]

    set errors 0
    set access {}
    set split {}
    set swing {}
    set unsensed 0
    foreach op $ops {
        set edge [dict get $op edge]
        set start [lindex $edges $edge]
        set end [lindex $edges [expr {$edge + 1}]]
        set before [figures::levels $table $columns q $width $start $vdd]
        if {[dict get $op kind] eq "W"} {
            for {set bit 0} {$bit < $width} {incr bit} {
                if {[llength [waves::crossings $times [figures::signal $table $columns q$bit] $half both $start $end]]} {
                    incr errors
                }
            }
            continue
        }
        set expected [figures::bits [dict get $op value] $width]
        set read [figures::levels $table $columns q $width [expr {$end - $figures::sample_lead}] $vdd]
        foreach want $expected got $read {
            if {$want ne $got} {
                incr errors
            }
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            if {[lindex $before $bit] ne [lindex $expected $bit]} {
                set found [waves::crossings $times [figures::signal $table $columns q$bit] $half both $start $end]
                if {[llength $found]} {
                    lappend access [expr {[lindex $found end] - $start}]
                }
            }
        }
        set fired [waves::crossings $times [figures::signal $table $columns sae] $half rise $start $end]
        if {![llength $fired]} {
            incr unsensed
            continue
        }
        set t [lindex $fired 0]
        set bl [figures::signal $table $columns bl]
        set blb [figures::signal $table $columns blb]
        lappend split [expr {abs([waves::value_at $times $bl $t] - [waves::value_at $times $blb $t])}]
        set middle [expr {($start + $end) / 2}]
        set low [expr {min([waves::minimum $times $bl $start $middle], [waves::minimum $times $blb $start $middle])}]
        lappend swing [expr {$vdd - $low}]
    }
    dict set result errors $errors
    if {[llength $access]} {
        dict set result access_ns [expr {[tcl::mathfunc::max {*}$access] * 1e9}]
    }
    if {[llength $split] && !$unsensed} {
        dict set result dv_sae_mv [expr {[tcl::mathfunc::min {*}$split] * 1e3}]
        dict set result read_swing_mv [expr {[tcl::mathfunc::max {*}$swing] * 1e3}]
    }
    dict set result unsensed_reads $unsensed

    return [dict merge $result [figures::calibration $table $columns $vdd [lindex $edges [dict get [lindex $ops 0] edge]]]]
}

# FAIL and the two codes at time sample, and the clock edges from the release of RST_N (its first
# rise after it is asserted) to DONE
# (only with FAIL low)
proc figures::calibration {table columns vdd sample} {
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set fail [figures::level $table $columns fail $sample $vdd]
    if {$fail eq "x"} {
        error "figures: FAIL is neither 0 nor 1 at the sample"
    }
    dict set result cal_fail $fail
    dict set result final_code [figures::word [figures::levels $table $columns code 4 $sample $vdd]]
    dict set result first_pass_code [figures::word [figures::levels $table $columns first 5 $sample $vdd]]
    set rst_n [figures::signal $table $columns rst_n]
    set assert [lindex [waves::crossings $times $rst_n $half fall] 0]
    if {$assert eq ""} {
        error "figures: RST_N is never asserted"
    }
    set release [lindex [waves::crossings $times $rst_n $half rise $assert] 0]
    if {$release eq ""} {
        error "figures: RST_N is never released"
    }
    set done [lindex [waves::crossings $times [figures::signal $table $columns done] $half rise $release] 0]
    if {$done ne "" && !$fail} {
        set cycles 0
        foreach t [waves::crossings $times [figures::signal $table $columns clk] $half rise] {
            if {$t > $release && $t < $done} {
                incr cycles
            }
        }
        dict set result cal_cycles $cycles
    }
    return $result
}
