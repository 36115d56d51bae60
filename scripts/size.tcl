namespace eval size {
    variable scalars {
        rows columns width_min length_min grid contacted_diffusion
        nfet_avt pfet_avt allowance_sigmas
        junction_area junction_sidewall junction_gate_edge junction_area_grading
        junction_area_potential junction_gate_edge_grading junction_gate_edge_potential
        gate_overlap oxide_thickness
        bitline_pitch wordline_pitch wire_capacitance bitline_periphery wordline_periphery
        pass_width pass_allowance_max pull_down_length pull_up_width
        read_rise_fraction write_level read_split read_time surface_potential
    }
    variable corner_keys {
        vdd pass_vt pass_klin pass_ksat body pull_down_vt pull_down_klin pull_up_vt pull_up_ksat
    }
    # divisors and sizes; every other value may also be zero
    variable positive {
        rows columns width_min length_min grid contacted_diffusion allowance_sigmas
        junction_area_potential junction_gate_edge_potential oxide_thickness
        pass_width pull_down_length pull_up_width read_rise_fraction write_level read_time
        vdd pass_klin pass_ksat pull_down_klin pull_up_ksat
    }
}

proc size::number {what key value} {
    variable positive
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what: '$value' is not a number"
    }
    if {$value < 0 || ($value == 0 && $key in $positive)} {
        error "$what: $value is out of range"
    }
    return $value
}

# the file is Tcl with two commands, set and corner, run in a safe interpreter
proc size::load {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "size: parameter file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    try {
        set builtin [$child eval {info vars}]
        $child eval {set ::corner_list {}}
        $child alias corner size::record_corner $child
        if {[catch {$child eval $text} message]} {
            error $message
        }
        return [collect $child $builtin]
    } on error message {
        error "size: $path: $message"
    } finally {
        interp delete $child
    }
}

proc size::collect {child builtin} {
    variable scalars
    variable corner_keys
    set names [$child eval {info vars}]
    foreach name $names {
        if {$name ni $scalars && $name ni $builtin && $name ni {nfet_geometry corner_list}} {
            error "unknown parameter $name"
        }
    }
    set params [dict create]
    foreach name [concat $scalars nfet_geometry] {
        if {$name ni $names} {
            error "no value for $name"
        }
    }
    foreach name $scalars {
        dict set params $name [number $name $name [$child eval [list set $name]]]
    }

    set geometry [$child eval {set nfet_geometry}]
    if {![string is list $geometry] || [llength $geometry] != 6} {
        error "nfet_geometry needs six constants"
    }
    foreach value $geometry {
        number nfet_geometry nfet_geometry $value
    }
    dict set params nfet_geometry $geometry

    set table [dict create]
    foreach {name values} [$child eval {set ::corner_list}] {
        if {![string is list $values] || [llength $values] % 2} {
            error "corner $name: not a key-value list"
        }
        foreach key [dict keys $values] {
            if {$key ni $corner_keys} {
                error "corner $name: unknown key $key"
            }
        }
        foreach key $corner_keys {
            if {![dict exists $values $key]} {
                error "corner $name: no value for $key"
            }
            number "corner $name: $key" $key [dict get $values $key]
        }
        dict set table $name $values
    }
    if {![dict exists $table tt]} {
        error "no corner tt, where the capacitances are estimated"
    }
    dict set params corners $table
    return $params
}

proc size::record_corner {child name values} {
    $child eval [list lappend ::corner_list $name $values]
    return
}

# sigma(Vth) in V, W and L in um
proc size::nfet_sigma {params width length} {
    lassign [dict get $params nfet_geometry] a b c d e f
    set area [expr {$width * $length}]
    set factor [expr {($a / $length + $b) * ($c / $width + $d) * ($e / $area + $f)}]
    return [expr {1e-3 * [dict get $params nfet_avt] / sqrt($area) * $factor}]
}

proc size::pfet_sigma {params width length} {
    return [expr {1e-3 * [dict get $params pfet_avt] / sqrt($width * $length)}]
}

proc size::ceiling {params value} {
    set grid [dict get $params grid]
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

proc size::body_shift {params corner source} {
    set phi [dict get $params surface_potential]
    return [expr {[dict get $corner body] * (sqrt($phi + $source) - sqrt($phi))}]
}

# read: the pass gate (saturated) against the pull-down (linear) with the low node lifted by
# rise; currents per square, with the two devices' Vth shifted
proc size::read_currents {params corner rise pass_shift down_shift} {
    set vdd [dict get $corner vdd]
    set pass_vt [expr {[dict get $corner pass_vt] + [body_shift $params $corner $rise] + $pass_shift}]
    set down_vt [expr {[dict get $corner pull_down_vt] + $down_shift}]
    set pass [expr {0.5 * [dict get $corner pass_ksat] * max(0.0, $vdd - $rise - $pass_vt) ** 2}]
    set down [expr {[dict get $corner pull_down_klin] * (($vdd - $down_vt) * $rise - $rise ** 2 / 2.0)}]
    return [list $pass $down]
}

# least cell ratio that holds the rise, with the pass gate 3 sigma strong and the pull-down
# 3 sigma weak
proc size::cell_ratio {params corner rise pass_sigma down_sigma} {
    set k [dict get $params allowance_sigmas]
    lassign [read_currents $params $corner $rise [expr {-$k * $pass_sigma}] [expr {$k * $down_sigma}]] pass down
    return [expr {$pass / $down}]
}

# write: with the bitline at the write level, the pass gate (linear) must pull the high node
# below the far pull-down's threshold against the pull-up (saturated); returns the largest
# pull-up ratio, with the pass gate 3 sigma weak, the pull-up and far pull-down 3 sigma strong
proc size::pull_up_ratio {params corner pass_sigma down_sigma up_sigma} {
    set k [dict get $params allowance_sigmas]
    set vdd [dict get $corner vdd]
    set level [dict get $params write_level]
    set node [expr {[dict get $corner pull_down_vt] - $k * $down_sigma}]
    set pass_vt [expr {[dict get $corner pass_vt] + [body_shift $params $corner $level] + $k * $pass_sigma}]
    set up_vt [expr {[dict get $corner pull_up_vt] - $k * $up_sigma}]
    set drop [expr {$node - $level}]
    set overdrive [expr {$vdd - $level - $pass_vt}]
    if {$drop <= 0 || $overdrive <= $drop} {
        error "size: corner [dict get $corner name]: no write at $level V (pass gate not in its linear region)"
    }
    set pass [expr {[dict get $corner pass_klin] * ($overdrive * $drop - $drop ** 2 / 2.0)}]
    set up [expr {0.5 * [dict get $corner pull_up_ksat] * ($vdd - $up_vt) ** 2}]
    return [expr {$pass / $up}]
}

# low-node level of a read for the drawn ratio, by bisection of the current balance
proc size::read_rise {params corner ratio pass_shift} {
    set low 0.0
    set high [expr {[dict get $corner vdd] - [dict get $corner pass_vt]}]
    for {set step 0} {$step < 60} {incr step} {
        set rise [expr {($low + $high) / 2.0}]
        lassign [read_currents $params $corner $rise $pass_shift 0.0] pass down
        if {$pass > $ratio * $down} {
            set low $rise
        } else {
            set high $rise
        }
    }
    return $rise
}

# read current, bitline at VDD, storing 0: the pass gate saturated above the lifted node
proc size::read_current {params corner pass_ratio ratio pass_shift} {
    set rise [read_rise $params $corner $ratio $pass_shift]
    lassign [read_currents $params $corner $rise $pass_shift 0.0] pass
    return [expr {$pass * $pass_ratio}]
}

proc size::junction {params width perimeter bias} {
    set area [expr {$width * [dict get $params contacted_diffusion]}]
    set bottom [expr {[dict get $params junction_area] * $area
        / (1.0 + $bias / [dict get $params junction_area_potential]) ** [dict get $params junction_area_grading]}]
    set side [expr {[dict get $params junction_sidewall] * ($perimeter - $width)}]
    set edge [expr {[dict get $params junction_gate_edge] * $width
        / (1.0 + $bias / [dict get $params junction_gate_edge_potential]) ** [dict get $params junction_gate_edge_grading]}]
    return [expr {$bottom + $side + $edge}]
}

proc size::derive {params} {
    set k [dict get $params allowance_sigmas]
    set corners [dict get $params corners]
    set lmin [dict get $params length_min]
    set wmin [dict get $params width_min]

    # pass gate: shortest length whose 3 sigma stays within the allowance
    set pass_width [dict get $params pass_width]
    if {$pass_width < $wmin} {
        error "size: pass_width $pass_width is under the minimum $wmin"
    }
    set pass_length $lmin
    while {$k * [nfet_sigma $params $pass_width $pass_length] > [dict get $params pass_allowance_max]} {
        set pass_length [expr {$pass_length + [dict get $params grid]}]
        if {$pass_length > 10.0} {
            error "size: no pass-gate length meets the allowance"
        }
    }
    set pass_length [ceiling $params $pass_length]
    set pass_ratio [expr {$pass_width / $pass_length}]
    set pass_sigma [nfet_sigma $params $pass_width $pass_length]

    # pull-down: cell ratio at the worst corner; its own sigma depends on its width, so iterate
    set down_length [dict get $params pull_down_length]
    set down_width $wmin
    for {set round 0} {$round < 20} {incr round} {
        set down_sigma [nfet_sigma $params $down_width $down_length]
        set ratio_needed 0.0
        dict for {name corner} $corners {
            dict set corner name $name
            set rise [expr {[dict get $params read_rise_fraction] * [dict get $corner vdd]}]
            set ratio [cell_ratio $params $corner $rise $pass_sigma $down_sigma]
            if {$ratio > $ratio_needed} {
                set ratio_needed $ratio
                set read_corner $name
            }
        }
        set width [expr {max($wmin, [ceiling $params [expr {$ratio_needed * $pass_ratio * $down_length}]])}]
        if {abs($width - $down_width) < 1e-9} {
            break
        }
        set down_width $width
    }
    set down_sigma [nfet_sigma $params $down_width $down_length]

    # pull-up: pull-up ratio at the worst corner; its sigma depends on its length
    set up_width [dict get $params pull_up_width]
    set up_length $lmin
    for {set round 0} {$round < 20} {incr round} {
        set up_sigma [pfet_sigma $params $up_width $up_length]
        set ratio_allowed Inf
        dict for {name corner} $corners {
            dict set corner name $name
            set ratio [pull_up_ratio $params $corner $pass_sigma $down_sigma $up_sigma]
            if {$ratio < $ratio_allowed} {
                set ratio_allowed $ratio
                set write_corner $name
            }
        }
        set length [expr {max($lmin, [ceiling $params [expr {$up_width / ($ratio_allowed * $pass_ratio)}]])}]
        if {abs($length - $up_length) < 1e-9} {
            break
        }
        set up_length $length
    }
    set up_sigma [pfet_sigma $params $up_width $up_length]

    set cell_ratio [expr {($down_width / $down_length) / $pass_ratio}]
    set pull_up_ratio [expr {($up_width / $up_length) / $pass_ratio}]

    # bitline: pass-gate drains (junction at the bitline's mean read level, plus the overlap
    # to the grounded wordline), wire, periphery
    set tt [dict get $corners tt]
    set level [expr {[dict get $tt vdd] - [dict get $params read_split] / 2.0}]
    set drain_perimeter [expr {2.0 * ($pass_width + [dict get $params contacted_diffusion])}]
    set drain [expr {[junction $params $pass_width $drain_perimeter $level]
        + [dict get $params gate_overlap] * $pass_width}]
    set rows [dict get $params rows]
    set bitline_wire [expr {$rows * [dict get $params bitline_pitch] * [dict get $params wire_capacitance]}]
    set bitline [expr {$rows * $drain + $bitline_wire + [dict get $params bitline_periphery]}]

    # wordline: two pass-gate gates a cell (channel plus both overlaps), wire, driver drain
    set oxide [expr {3.9 * 8.854e-3 / (1e-3 * [dict get $params oxide_thickness])}]
    set gate [expr {$oxide * $pass_width * $pass_length + 2.0 * [dict get $params gate_overlap] * $pass_width}]
    set columns [dict get $params columns]
    set wordline_wire [expr {$columns * [dict get $params wordline_pitch] * [dict get $params wire_capacitance]}]
    set wordline [expr {2 * $columns * $gate + $wordline_wire + [dict get $params wordline_periphery]}]

    # read current: required from C_bit, swing and time; estimated per corner, nominal and 3 sigma weak
    set required [expr {$bitline * [dict get $params read_split] / [dict get $params read_time]}]
    set currents [dict create]
    dict for {name corner} $corners {
        dict set currents $name [list \
            [read_current $params $corner $pass_ratio $cell_ratio 0.0] \
            [read_current $params $corner $pass_ratio $cell_ratio [expr {$k * $pass_sigma}]]]
    }

    return [dict create \
        pass [list $pass_width $pass_length $pass_sigma] \
        pull_down [list $down_width $down_length $down_sigma] \
        pull_up [list $up_width $up_length $up_sigma] \
        cell_ratio $cell_ratio cell_ratio_needed $ratio_needed read_corner $read_corner \
        pull_up_ratio $pull_up_ratio pull_up_ratio_allowed $ratio_allowed write_corner $write_corner \
        drain $drain bitline_wire $bitline_wire bitline $bitline \
        gate $gate wordline_wire $wordline_wire wordline $wordline \
        required $required currents $currents]
}

proc size::report {params result path} {
    set k [dict get $params allowance_sigmas]
    set lines {}
    lappend lines "bitcell sizing rule, parameters $path"
    lappend lines ""
    lappend lines [format "%-10s %7s %7s %12s" device "W (um)" "L (um)" "sigma(Vth)"]
    foreach {key label} {pass pass_gate pull_down pull_down pull_up pull_up} {
        lassign [dict get $result $key] width length sigma
        lappend lines [format "%-10s %7.2f %7.2f %9.1f mV" $label $width $length [expr {1e3 * $sigma}]]
    }
    lappend lines ""
    lappend lines [format "CR = %.2f (at least %.2f: %.0f%% of VDD rise in a read at %s, %g sigma)" \
        [dict get $result cell_ratio] [dict get $result cell_ratio_needed] \
        [expr {100 * [dict get $params read_rise_fraction]}] [dict get $result read_corner] $k]
    lappend lines [format "PR = %.2f (at most %.2f: bitline at %.2f V writes at %s, %g sigma)" \
        [dict get $result pull_up_ratio] [dict get $result pull_up_ratio_allowed] \
        [dict get $params write_level] [dict get $result write_corner] $k]
    lappend lines ""
    lappend lines [format "read current needed: %.1f uA = C_bit x %.2f V / %.2f ns" \
        [dict get $result required] [dict get $params read_split] [dict get $params read_time]]
    lappend lines [format "%-8s %14s %20s" corner "nominal (uA)" "${k} sigma weak (uA)"]
    dict for {name pair} [dict get $result currents] {
        lassign $pair nominal weak
        lappend lines [format "%-8s %14.1f %20.1f" $name $nominal $weak]
    }
    lappend lines ""
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    lappend lines [format "C_bit  = %.1f fF by hand (%d pass-gate drains x %.2f fF, wire %.1f fF, periphery %.1f fF); extracted: not drawn yet" \
        [dict get $result bitline] $rows [dict get $result drain] [dict get $result bitline_wire] \
        [dict get $params bitline_periphery]]
    lappend lines [format "C_word = %.1f fF by hand (%d pass-gate gates x %.2f fF, wire %.1f fF, driver %.1f fF); extracted: not drawn yet" \
        [dict get $result wordline] [expr {2 * $columns}] [dict get $result gate] \
        [dict get $result wordline_wire] [dict get $params wordline_periphery]]
    return [join $lines \n]
}

proc size::check_current {params result} {
    set k [dict get $params allowance_sigmas]
    dict for {name pair} [dict get $result currents] {
        if {[lindex $pair 1] < [dict get $result required]} {
            error [format "size: read current at %s (%g sigma) %.1f uA is under the %.1f uA needed" \
                $name $k [lindex $pair 1] [dict get $result required]]
        }
    }
}

proc size::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/size.tcl PARAMETER-FILE"
    }
    set path [lindex $argv 0]
    set params [load $path]
    set result [derive $params]
    puts [report $params $result $path]
    check_current $params $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
