namespace eval snm {}

# wrdata table with wr_singlescale and wr_vecnames: a header of names, then rows of numbers
proc snm::read_table {path} {
    if {![file readable $path]} {
        error "snm: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "snm: $path holds no sweep"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "snm: $path line $number has [llength $fields] fields, the header $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "snm: $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# columns of one table keyed by cell instance: name pattern v(INSTANCE.NODE)
proc snm::curves {table node} {
    lassign $table names rows
    set sweep {}
    foreach row $rows {
        lappend sweep [lindex $row 0]
    }
    set previous -Inf
    foreach value $sweep {
        if {$value <= $previous} {
            error "snm: sweep column is not increasing"
        }
        set previous $value
    }

    set result [dict create]
    set column 0
    foreach name [lrange $names 1 end] {
        incr column
        if {![regexp -nocase "^v\\((.+)\\.$node\\)\$" $name -> instance]} {
            error "snm: column '$name' is not a $node node"
        }
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        dict set result [string tolower $instance] [list $sweep $values]
    }
    if {[dict size $result] == 0} {
        error "snm: no cell columns"
    }
    return $result
}

# a curve in axes turned by 45 degrees: u = (x - y)/sqrt2 along it, v = (x + y)/sqrt2 across;
# an inverting curve is single-valued in u
proc snm::rotate {xs ys} {
    set root2 [expr {sqrt(2.0)}]
    set points {}
    foreach x $xs y $ys {
        lappend points [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    if {[lindex $points 0 0] > [lindex $points end 0]} {
        set points [lreverse $points]
    }
    set previous -Inf
    foreach point $points {
        if {[lindex $point 0] <= $previous} {
            error "snm: curve is not inverting (not single-valued in rotated axes)"
        }
        set previous [lindex $point 0]
    }
    return $points
}

proc snm::interpolate {points u} {
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] u0 v0
    lassign [lindex $points $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# curve A: y = inverter 2 (x), curve B: x = inverter 1 (y). The largest square in a lobe has
# its diagonal along (1,1), so its side is the widest gap in v over sqrt2. Returns the two lobe
# sides (a negative side means that lobe is missing) and the smaller one.
proc snm::butterfly {ax ay bx by} {
    set a [rotate $ax $ay]
    set b [rotate $bx $by]
    set first [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set last [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$first >= $last} {
        error "snm: curves do not overlap"
    }

    set grid [list $first $last]
    foreach point [concat $a $b] {
        set u [lindex $point 0]
        if {$u > $first && $u < $last} {
            lappend grid $u
        }
    }

    set above -Inf
    set below -Inf
    foreach u $grid {
        set gap [expr {[interpolate $a $u] - [interpolate $b $u]}]
        set above [expr {max($above, $gap)}]
        set below [expr {max($below, -$gap)}]
    }
    set root2 [expr {sqrt(2.0)}]
    set one [expr {$above / $root2}]
    set two [expr {$below / $root2}]
    return [list $one $two [expr {min($one, $two)}]]
}

# butterfly_q.dat: q forced, qb of every cell; butterfly_qb.dat: qb forced, q of every cell
proc snm::cells {directory} {
    set forced_q [curves [read_table [file join $directory butterfly_q.dat]] qb]
    set forced_qb [curves [read_table [file join $directory butterfly_qb.dat]] q]
    if {[lsort [dict keys $forced_q]] ne [lsort [dict keys $forced_qb]]} {
        error "snm: the two sweeps name different cells"
    }
    set first [lindex [dict values $forced_q] 0 0]
    set second [lindex [dict values $forced_qb] 0 0]
    if {[llength $first] != [llength $second] || [lindex $first 0] != [lindex $second 0]
            || [lindex $first end] != [lindex $second end]} {
        error "snm: the two sweeps cover different ranges"
    }
    set margins [dict create]
    dict for {instance curve} $forced_q {
        lassign $curve ax ay
        lassign [dict get $forced_qb $instance] by bx
        dict set margins $instance [lindex [butterfly $ax $ay $bx $by] 2]
    }
    return $margins
}

proc snm::main {argv} {
    if {[llength $argv] == 1} {
        set directory [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        error "usage: tclsh scripts/snm.tcl ?run-folder? (or set SIGNOFF_DIR)"
    }
    set margins [dict values [cells $directory]]
    set least [tcl::mathfunc::min {*}$margins]
    set mean [expr {[tcl::mathop::+ {*}$margins] / [llength $margins]}]
    puts [format "read_snm_mv = %.2f" [expr {1000.0 * $least}]]
    puts [format "read_snm_mean_mv = %.2f" [expr {1000.0 * $mean}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {snm::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
