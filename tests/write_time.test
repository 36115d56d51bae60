package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts write_time.tcl]

# a table on a 10 ps grid to 8 ns: each column a step from one level to the other, a 200 ps ramp
# centred on the given time (ns), or flat
proc step {from to at} {
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 0.01}]
        set x [expr {min(1.0, max(0.0, ($t - ($at - 0.1)) / 0.2))}]
        lappend values [expr {$from + ($to - $from) * $x}]
    }
    return $values
}
proc table {columns} {
    set times {}
    for {set i 0} {$i <= 800} {incr i} {
        lappend times [expr {$i * 0.01e-9}]
    }
    set names [list time {*}[dict keys $columns]]
    set data [dict create time $times]
    dict for {name values} $columns {
        dict set data $name $values
    }
    return [dict create names $names columns $data]
}
# wordline up at 1.0 ns and down at 4.8 ns
proc wordline {} {
    set up [step 0 1.8 1.0]
    set down [step 1.8 0 4.8]
    return [lmap a $up b $down t [lrange [step 0 0 0] 0 end] {expr {min($a, $b)}}]
}
# word 0b01 over 0b10: bit 0 takes a 1 (q rises at 1.3 ns, qb falls at 1.1), bit 1 a 0 (q falls at
# 1.2 ns, qb rises at 1.9)
set two [table [dict create v(wl) [wordline] \
    v(q0) [step 0 1.8 1.3] v(qb0) [step 1.8 0 1.1] v(q1) [step 1.8 0 1.2] v(qb1) [step 0 1.8 1.9]]]
set cells {{v(q0) v(qb0)} {v(q1) v(qb1)}}

proc rounded {result} {
    list [format %.1f [dict get $result worst_ps]] [dict get $result worst] [format %.1f [dict get $result width_ps]] \
        [lmap delays [dict get $result times] {lmap delay $delays {format %.1f $delay}}]
}

test write_time-1.1 {each cell's later node, from the wordline's 50% rise; the wordline's width} {
    rounded [writetime::measure $two v(wl) $cells {{0 8e-9 1}} 1.8]
} {900.0 {write 0 bit 1} 3800.0 {{300.0 900.0}}}

test write_time-1.2 {the slower cell first: the same worst, named by its own bit} {
    set swapped [table [dict create v(wl) [wordline] \
        v(q0) [step 1.8 0 1.2] v(qb0) [step 0 1.8 1.9] v(q1) [step 0 1.8 1.3] v(qb1) [step 1.8 0 1.1]]]
    rounded [writetime::measure $swapped v(wl) $cells {{0 8e-9 2}} 1.8]
} {900.0 {write 0 bit 0} 3800.0 {{900.0 300.0}}}

# a wordline pulse from up to down (ns)
proc pulse {up down} {
    return [lmap a [step 0 1.8 $up] b [step 1.8 0 $down] {expr {min($a, $b)}}]
}
proc sum {a b} {
    return [lmap x $a y $b {expr {$x + $y}}]
}

test write_time-1.3 {two writes, each wider in turn: the worst over both, the narrower wordline} {
    set found {}
    foreach {first second} {3.0 6.5 4.5 5.6} {
        set wl [sum [pulse 1.0 $first] [pulse 5.0 $second]]
        set back [table [dict create v(wl) $wl \
            v(q0) [sum [step 0 1.8 1.3] [step 0 -1.8 5.2]] v(qb0) [sum [step 1.8 0 1.1] [step 0 1.8 6.0]] \
            v(q1) [sum [step 1.8 0 1.2] [step 0 1.8 5.4]] v(qb1) [sum [step 0 1.8 1.9] [step 0 -1.8 5.1]]]]
        lappend found [rounded [writetime::measure $back v(wl) $cells {{0 4.9e-9 1} {4.9e-9 8e-9 2}} 1.8]]
    }
    set found
} {{1000.0 {write 1 bit 0} 1500.0 {{300.0 900.0} {1000.0 400.0}}} {1000.0 {write 1 bit 0} 600.0 {{300.0 900.0} {1000.0 400.0}}}}

test write_time-1.4 {a node that moves the other way fails: the written level is checked} -body {
    writetime::measure $two v(wl) $cells {{0 8e-9 2}} 1.8
} -returnCodes error -result {write 0, bit 0, q: writetime: the node does not reach low before 8e-9}

test write_time-1.5 {a cell that flips after the window fails} -body {
    set late [table [dict create v(wl) [wordline] \
        v(q0) [step 0 1.8 7.0] v(qb0) [step 1.8 0 1.1] v(q1) [step 1.8 0 1.2] v(qb1) [step 0 1.8 1.9]]]
    writetime::measure $late v(wl) $cells {{0 6e-9 1}} 1.8
} -returnCodes error -result {write 0, bit 0, q: writetime: the node does not reach high before 6e-9}

test write_time-1.6 {a missing node, a cell without its qb and no writes fail} -body {
    list [catch {writetime::measure $two v(wl) {{v(q0) v(qb9)}} {{0 8e-9 1}} 1.8} a] $a \
        [catch {writetime::measure $two v(wl) {v(q0)} {{0 8e-9 1}} 1.8} b] $b \
        [catch {writetime::measure $two v(wl) $cells {} 1.8} c] $c
} -match glob -result {1 {write 0, bit 0, qb: waves: no column v(qb9)*} 1 {writetime: bit 0 names 1 nodes, where a cell has q and qb} 1 {writetime: no writes}}

test write_time-1.7 {a wordline that never rises fails} -body {
    set flat [table [dict create v(wl) [step 0 0 0] v(q0) [step 0 1.8 1.3] v(qb0) [step 1.8 0 1.1]]]
    writetime::measure $flat v(wl) {{v(q0) v(qb0)}} {{0 8e-9 1}} 1.8
} -returnCodes error -result {writetime: the wordline rises 0 and falls 0 times between 0 and 8e-9, where a write opens it once}

cleanupTests
