# reading ngspice wrdata tables (wr_singlescale, wr_vecnames) and timing on them
namespace eval waves {}

# a table: dict with names (list) and columns (dict name -> list of doubles); the first column is time
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: no readable file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waves: $path holds no table (fewer than two rows of data)"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waves: $path does not start with a time column"
    }
    set count [llength $names]
    foreach name $names {
        dict set columns $name {}
    }
    set previous -1e30
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "waves: $path line $row has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![regexp $number $value]} {
                error "waves: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            error "waves: $path line $row: time runs backwards"
        }
        set previous $time
    }
    return [dict create names $names columns $columns]
}

proc waves::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table columns $name]} {
        error "waves: no column $name (there are [dict get $table names])"
    }
    return [dict get $table columns $name]
}

# times at which v crosses level, linearly interpolated; direction rise, fall or both
proc waves::crossings {times values level direction {from -1e30} {to 1e30}} {
    if {$direction ni {rise fall both}} {
        error "waves: direction is rise, fall or both, not $direction"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t < $to} {
                lappend found $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# the samples low and high (low + 1, or both the one sample) of a rising time axis between which time
# lies, found by halving; time must lie within the axis
proc waves::bracket {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

proc waves::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "waves: time $time lies outside the table"
    }
    lassign [waves::bracket $times $time] low high
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# least value in [from, to], the window's ends interpolated
proc waves::minimum {times values from to} {
    set least [waves::value_at $times $values $from]
    set end [waves::value_at $times $values $to]
    if {$end < $least} {
        set least $end
    }
    foreach t $times v $values {
        if {$t > $from && $t < $to && $v < $least} {
            set least $v
        }
    }
    return $least
}
