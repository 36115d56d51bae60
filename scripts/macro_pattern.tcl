# the macro bench's operations: what the bench presents after each clock edge and what it expects
namespace eval pattern {
    variable period 8e-9
    variable first_edge 2e-9
    variable reset_assert 1e-9
    variable release_edge 2
    # user operations start this many edges after the release: the controller's own budget, which
    # its longest search (29 edges) meets; calibration_cycles is judged on its own
    variable calibration_wait 32
    # the specification's limit, for runs that only calibrate
    variable calibration_limit 40
}

proc pattern::checker {word} {
    return [expr {$word % 2 == 0 ? 0xAAAA : 0x5555}]
}

proc pattern::inverse {value} {
    return [expr {~$value & 0xFFFF}]
}

proc pattern::edge_time {edge} {
    variable period
    variable first_edge
    return [expr {$first_edge + $edge * $period}]
}

# user operations, each executed at its own edge: a read of word 15 (what calibration restored), then
# phase 1 (checkerboard to every word, every word read), then phase 2 (write word k with the inverse
# and read word k-1, so each read follows a write of opposite data to another word), then word 15
proc pattern::operations {word15} {
    variable release_edge
    variable calibration_wait
    set edge [expr {$release_edge + $calibration_wait + 1}]
    set ops {}
    lappend ops [dict create kind R address 15 value $word15 edge $edge phase 0]
    for {set k 0} {$k < 16} {incr k} {
        lappend ops [dict create kind W address $k value [pattern::checker $k] edge [incr edge] phase 1]
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend ops [dict create kind R address $k value [pattern::checker $k] edge [incr edge] phase 1]
    }
    for {set k 0} {$k < 16} {incr k} {
        set previous [expr {($k + 15) % 16}]
        set expected [expr {$k == 0 ? [pattern::checker 15] : [pattern::inverse [pattern::checker $previous]]}]
        lappend ops [dict create kind W address $k value [pattern::inverse [pattern::checker $k]] edge [incr edge] phase 2]
        lappend ops [dict create kind R address $previous value $expected edge [incr edge] phase 2]
    }
    lappend ops [dict create kind R address 15 value [pattern::inverse [pattern::checker 15]] edge [incr edge] phase 3]
    return $ops
}

# the last edge that the bench needs: the one after the last operation, where its data is sampled
proc pattern::last_edge {ops} {
    return [expr {[dict get [lindex $ops end] edge] + 1}]
}
