# write completion: how long after the wordline's 50% rise each written cell's storage node crosses
# half supply, and how wide the write wordline is (benches/write_time.tcl)
source [file join [file dirname [file normalize [info script]]] waves.tcl]
namespace eval writetime {}

# one write: the wordline's 50% rise and fall within FROM and TO; an error when it does not rise
# and fall there exactly once
proc writetime::wordline {times wordline vdd from to} {
    set half [expr {$vdd / 2.0}]
    set rises [waves::crossings $times $wordline $half rise $from $to]
    set falls [waves::crossings $times $wordline $half fall $from $to]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "writetime: the wordline rises [llength $rises] and falls [llength $falls] times between $from and $to, where a write opens it once"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall <= $rise} {
        error "writetime: the wordline falls at $fall, before it rises at $rise"
    }
    return [list $rise $fall]
}

# the time from the wordline's rise at RISE to the node's crossing of half supply towards LEVEL (0 or
# 1) before TO; an error when it does not get there
proc writetime::flip {times node vdd level rise to} {
    if {$level ni {0 1}} {
        error "writetime: a written level is 0 or 1, not '$level'"
    }
    set crossed [waves::crossings $times $node [expr {$vdd / 2.0}] [expr {$level ? "rise" : "fall"}] $rise $to]
    if {![llength $crossed]} {
        error "writetime: the node does not reach [expr {$level ? "high" : "low"}] before $to"
    }
    return [expr {[lindex $crossed 0] - $rise}]
}

# every write: WRITES is a list of {from to word}, CELLS the {q qb} nodes of each bit, from bit 0; a
# cell is written when both its nodes have crossed, so its time is the later crossing. A dict
# worst_ps, worst (write and bit), width_ps (the narrowest write wordline) and times (each write's
# cell times in ps, bit 0 first)
proc writetime::measure {table wordline cells writes vdd} {
    if {![llength $writes]} {
        error "writetime: no writes"
    }
    set times [waves::column $table time]
    set wl [waves::column $table $wordline]
    set result [dict create worst_ps "" worst "" width_ps "" times {}]
    set number 0
    foreach write $writes {
        lassign $write from to word
        lassign [writetime::wordline $times $wl $vdd $from $to] rise fall
        set width [expr {($fall - $rise) * 1e12}]
        if {[dict get $result width_ps] eq "" || $width < [dict get $result width_ps]} {
            dict set result width_ps $width
        }
        set flips {}
        set bit 0
        foreach cell $cells {
            if {[llength $cell] != 2} {
                error "writetime: bit $bit names [llength $cell] nodes, where a cell has q and qb"
            }
            set level [expr {($word >> $bit) & 1}]
            set delay 0
            foreach node $cell side {q qb} written [list $level [expr {1 - $level}]] {
                if {[catch {writetime::flip $times [waves::column $table $node] $vdd $written $rise $to} crossing]} {
                    error "write $number, bit $bit, $side: $crossing"
                }
                set delay [expr {max($delay, $crossing * 1e12)}]
            }
            lappend flips $delay
            if {[dict get $result worst_ps] eq "" || $delay > [dict get $result worst_ps]} {
                dict set result worst_ps $delay
                dict set result worst "write $number bit $bit"
            }
            incr bit
        }
        dict lappend result times $flips
        incr number
    }
    return $result
}
