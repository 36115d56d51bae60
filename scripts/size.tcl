namespace eval size {
    variable scalars {
        rows columns width_min length_min length_max grid contacted_diffusion
        nfet_avt pfet_avt allowance_sigmas surface_potential
        nfet_overlap pfet_overlap nfet_oxide_thickness pfet_oxide_thickness
        bitline_pitch bitline_run wordline_pitch wordline_run wire_capacitance contact_capacitance
        precharge_width precharge_length equaliser_width equaliser_length
        write_driver_width write_driver_length isolation_width isolation_length
        sense_nfet_width sense_nfet_length sense_pfet_width sense_pfet_length
        latch_nfet_width latch_pfet_width latch_length sense_gate_fraction
        wordline_driver_nfet_width wordline_driver_pfet_width wordline_driver_length
        pass_width pull_down_length pull_down_allowance_max pull_up_width
        read_rise_fraction write_level bitline_drop
        code_split_aim code_split_min code_split_max
    }
    variable junction_keys {
        area sidewall gate_edge area_grading sidewall_grading gate_edge_grading
        area_potential sidewall_potential gate_edge_potential
    }
    variable corner_keys {
        vdd nfet_vt nfet_vt_length nfet_body nfet_vsat nfet_ecrit
        nfet_vt_linear nfet_vt_linear_length nfet_mobility nfet_length_offset
        nfet_threshold nfet_threshold_length pfet_vt pfet_vt_length pfet_vsat pfet_ecrit
        nfet_junction_scale pfet_junction_scale overlap_scale
    }
    # threshold slopes over the length, either sign
    variable signed {nfet_vt_length nfet_vt_linear_length nfet_threshold_length pfet_vt_length}
    # divisors and sizes; every other value may also be zero
    variable positive {
        rows columns width_min length_min length_max grid contacted_diffusion allowance_sigmas
        surface_potential nfet_oxide_thickness pfet_oxide_thickness
        precharge_width precharge_length equaliser_width equaliser_length
        write_driver_width write_driver_length isolation_width isolation_length
        sense_nfet_width sense_nfet_length sense_pfet_width sense_pfet_length
        latch_nfet_width latch_pfet_width latch_length
        wordline_driver_nfet_width wordline_driver_pfet_width wordline_driver_length
        pass_width pull_down_length pull_down_allowance_max pull_up_width
        read_rise_fraction write_level code_split_aim code_split_min code_split_max
        area_potential sidewall_potential gate_edge_potential
        vdd nfet_vsat nfet_ecrit nfet_mobility pfet_vsat pfet_ecrit
        nfet_junction_scale pfet_junction_scale overlap_scale tap_step
    }
}

proc size::number {what key value} {
    variable positive
    variable signed
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what: '$value' is not a number"
    }
    if {($value < 0 && $key ni $signed) || ($value == 0 && $key in $positive)} {
        error "$what: $value is out of range"
    }
    return $value
}

# the file is Tcl with three commands, set, corner and tap_step, run in a safe interpreter;
# collector reads what it set
proc size::evaluate {path collector} {
    if {![file isfile $path] || ![file readable $path]} {
        error "size: parameter file $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    try {
        set builtin [$child eval {info vars}]
        $child eval {set ::corner_list {}; set ::tap_list {}}
        $child alias corner size::record $child ::corner_list
        $child alias tap_step size::record $child ::tap_list
        if {[catch {$child eval $text} message]} {
            error $message
        }
        return [{*}$collector $child $builtin]
    } on error message {
        error "size: $path: $message"
    } finally {
        interp delete $child
    }
}

proc size::load {path} {
    return [evaluate $path size::collect]
}

# a few scalars alone, for a file whose corner lines are still to be written
proc size::load_scalars {path names} {
    return [evaluate $path [list apply {{names child builtin} {
        set params [dict create]
        foreach name $names {
            if {![$child eval [list info exists $name]]} {
                error "no value for $name"
            }
            dict set params $name [size::number $name $name [$child eval [list set $name]]]
        }
        return $params
    }} $names]]
}

proc size::record {child list name value} {
    $child eval [list lappend $list $name $value]
    return
}

proc size::keyed {what value keys} {
    if {![string is list $value] || [llength $value] % 2} {
        error "$what: not a key-value list"
    }
    foreach key [dict keys $value] {
        if {$key ni $keys} {
            error "$what: unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what: no value for $key"
        }
        number "$what: $key" $key [dict get $value $key]
    }
    return $value
}

proc size::collect {child builtin} {
    variable scalars
    variable junction_keys
    variable corner_keys
    set lists {nfet_geometry nfet_junction pfet_junction}
    set names [$child eval {info vars}]
    foreach name $names {
        if {$name ni $scalars && $name ni $builtin && $name ni $lists && $name ni {corner_list tap_list}} {
            error "unknown parameter $name"
        }
    }
    foreach name [concat $scalars $lists] {
        if {$name ni $names} {
            error "no value for $name"
        }
    }
    set params [dict create]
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
    foreach name {nfet_junction pfet_junction} {
        dict set params $name [keyed $name [$child eval [list set $name]] $junction_keys]
    }

    set table [dict create]
    foreach {name values} [$child eval {set ::corner_list}] {
        if {[dict exists $table $name]} {
            error "corner $name given twice"
        }
        dict set table $name [keyed "corner $name" $values $corner_keys]
    }
    if {![dict exists $table tt]} {
        error "no corner tt, where the capacitances are listed"
    }
    set steps [dict create]
    foreach {name value} [$child eval {set ::tap_list}] {
        if {![dict exists $table $name]} {
            error "tap_step $name: no such corner"
        }
        if {[dict exists $steps $name]} {
            error "tap_step $name given twice"
        }
        dict set steps $name [number "tap_step $name" tap_step $value]
    }
    dict for {name values} $table {
        if {![dict exists $steps $name]} {
            error "corner $name: no tap_step"
        }
        dict set table $name tap_step [dict get $steps $name]
        dict set table $name name $name
    }
    dict set params corners $table
    return $params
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

# oxide capacitance in fF/um2 from the thickness in nm
proc size::oxide {thickness} {
    return [expr {3.9 * 8.854e-3 / (1e-3 * $thickness)}]
}

# currents in uA: W and L in um, vsat in km/s, E_crit in V/um, mobility in cm2/Vs, cox in fF/um2
proc size::saturated {width length overdrive vsat ecrit cox} {
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {$width * $vsat * $cox * $overdrive ** 2 / ($overdrive + $ecrit * $length)}]
}

# the long-channel linear form with the velocity-saturation factor of the same E_crit, and the
# length extended by a fitted offset that stands for the source and drain resistance
proc size::linear {width length overdrive drain mobility offset ecrit cox} {
    if {$overdrive <= 0} {
        return 0.0
    }
    set drain [expr {min($drain, $overdrive)}]
    return [expr {0.1 * $mobility * $cox * $width / ($length + $offset) * ($overdrive - $drain / 2.0) * $drain
        / (1.0 + $drain / ($ecrit * $length))}]
}

# threshold with its short-channel term (V um over L) and the body effect
proc size::threshold {params vt slope body length source} {
    set phi [dict get $params surface_potential]
    return [expr {$vt + $slope / $length + $body * (sqrt($phi + $source) - sqrt($phi))}]
}

proc size::nfet_threshold {params corner length source} {
    return [threshold $params [dict get $corner nfet_vt] [dict get $corner nfet_vt_length] \
        [dict get $corner nfet_body] $length $source]
}

proc size::nfet_linear_threshold {params corner length source} {
    return [threshold $params [dict get $corner nfet_vt_linear] [dict get $corner nfet_vt_linear_length] \
        [dict get $corner nfet_body] $length $source]
}

# nfet and pfet at a corner; shift is a Vth offset (mismatch), positive makes the device weaker
proc size::nfet_saturated {params corner width length gate source shift} {
    set vt [expr {[nfet_threshold $params $corner $length $source] + $shift}]
    return [saturated $width $length [expr {$gate - $source - $vt}] [dict get $corner nfet_vsat] \
        [dict get $corner nfet_ecrit] [oxide [dict get $params nfet_oxide_thickness]]]
}

proc size::nfet_linear {params corner width length gate drain source shift} {
    set vt [expr {[nfet_linear_threshold $params $corner $length $source] + $shift}]
    return [linear $width $length [expr {$gate - $source - $vt}] [expr {$drain - $source}] \
        [dict get $corner nfet_mobility] [dict get $corner nfet_length_offset] [dict get $corner nfet_ecrit] \
        [oxide [dict get $params nfet_oxide_thickness]]]
}

proc size::pfet_saturated {params corner width length gate shift} {
    set vt [expr {[dict get $corner pfet_vt] + [dict get $corner pfet_vt_length] / $length + $shift}]
    return [saturated $width $length [expr {$gate - $vt}] [dict get $corner pfet_vsat] \
        [dict get $corner pfet_ecrit] [oxide [dict get $params pfet_oxide_thickness]]]
}

# read: the pass gate, saturated, against the pull-down, linear, with the low node lifted by
# rise; the pass gate's gate and drain are at vdd
proc size::read_currents {params corner cell rise pass_shift down_shift} {
    set vdd [dict get $corner vdd]
    set pass [nfet_saturated $params $corner [dict get $cell pass_width] [dict get $cell pass_length] \
        $vdd $rise $pass_shift]
    set down [nfet_linear $params $corner [dict get $cell down_width] [dict get $cell down_length] \
        $vdd $rise 0.0 $down_shift]
    return [list $pass $down]
}

# low-node level of a read, by bisection of the current balance
proc size::read_rise {params corner cell pass_shift} {
    set low 0.0
    set high [expr {[dict get $corner vdd] - [nfet_threshold $params $corner [dict get $cell pass_length] 0.0]}]
    for {set step 0} {$step < 50} {incr step} {
        set rise [expr {($low + $high) / 2.0}]
        lassign [read_currents $params $corner $cell $rise $pass_shift 0.0] pass down
        if {$pass > $down} {
            set low $rise
        } else {
            set high $rise
        }
    }
    return $rise
}

# read current, bitline at vdd, storing 0
proc size::read_current {params corner cell pass_shift} {
    set rise [read_rise $params $corner $cell $pass_shift]
    return [lindex [read_currents $params $corner $cell $rise $pass_shift 0.0] 0]
}

# pull-down width that holds the rise, with the pass gate 3 sigma strong and the pull-down
# 3 sigma weak; its own sigma depends on its width, taken at no less than the minimum width
proc size::down_width_needed {params corner cell} {
    set k [dict get $params allowance_sigmas]
    set rise [expr {[dict get $params read_rise_fraction] * [dict get $corner vdd]}]
    set pass_sigma [nfet_sigma $params [dict get $cell pass_width] [dict get $cell pass_length]]
    set length [dict get $cell down_length]
    set width [dict get $params width_min]
    for {set round 0} {$round < 50} {incr round} {
        set probe [dict replace $cell down_width 1.0]
        set drawn [expr {max($width, [dict get $params width_min])}]
        lassign [read_currents $params $corner $probe $rise [expr {-$k * $pass_sigma}] \
            [expr {$k * [nfet_sigma $params $drawn $length]}]] pass down
        if {$down <= 0} {
            error "size: corner [dict get $corner name]: the pull-down does not conduct in a read"
        }
        set next [expr {$pass / $down}]
        if {abs($next - $width) < 1e-6} {
            break
        }
        set width $next
    }
    return $next
}

# write: with the bitline at the write level, the pass gate (linear, 3 sigma weak) must pull the
# high node below the far pull-down's threshold (3 sigma strong) against the pull-up (saturated)
proc size::write_currents {params corner cell up_length} {
    set k [dict get $params allowance_sigmas]
    set vdd [dict get $corner vdd]
    set level [dict get $params write_level]
    set down_sigma [nfet_sigma $params [dict get $cell down_width] [dict get $cell down_length]]
    set down_length [dict get $cell down_length]
    set node [expr {[dict get $corner nfet_threshold] + [dict get $corner nfet_threshold_length] / $down_length
        - $k * $down_sigma}]
    set pass_sigma [nfet_sigma $params [dict get $cell pass_width] [dict get $cell pass_length]]
    set pass_vt [expr {[nfet_linear_threshold $params $corner [dict get $cell pass_length] $level] + $k * $pass_sigma}]
    if {$node <= $level || $vdd - $level - $pass_vt <= $node - $level} {
        error "size: corner [dict get $corner name]: no write at $level V (node $node V, pass gate not linear)"
    }
    set pass [nfet_linear $params $corner [dict get $cell pass_width] [dict get $cell pass_length] \
        $vdd $node $level [expr {$k * $pass_sigma}]]
    set up_width [dict get $cell up_width]
    set up [pfet_saturated $params $corner $up_width $up_length $vdd \
        [expr {-$k * [pfet_sigma $params $up_width $up_length]}]]
    return [list $pass $up]
}

# shortest pull-up (on the grid) that the pass gate overcomes at every corner, and the exact
# length where the two currents balance at the worst corner
proc size::up_length_needed {params cell} {
    set corners [dict get $params corners]
    set low [dict get $params length_min]
    set high [dict get $params length_max]
    set worst ""
    set excess [expr {-Inf}]
    dict for {name corner} $corners {
        lassign [write_currents $params $corner $cell $high] pass up
        if {$up > $pass} {
            error "size: corner $name: no pull-up up to $high um long lets the bitline at [dict get $params write_level] V write"
        }
    }
    for {set step 0} {$step < 50} {incr step} {
        set length [expr {($low + $high) / 2.0}]
        set fails 0
        dict for {name corner} $corners {
            lassign [write_currents $params $corner $cell $length] pass up
            if {$up > $pass} {
                set fails 1
            }
        }
        if {$fails} {
            set low $length
        } else {
            set high $length
        }
    }
    set exact $high
    dict for {name corner} $corners {
        lassign [write_currents $params $corner $cell $exact] pass up
        if {$up / $pass > $excess} {
            set excess [expr {$up / $pass}]
            set worst $name
        }
    }
    return [list [ceiling $params $exact] $exact $worst]
}

# junction capacitance in fF of a drain W wide with a contacted diffusion, at a reverse bias
proc size::junction {params type width bias scale} {
    set card [dict get $params ${type}_junction]
    set length [dict get $params contacted_diffusion]
    set area [expr {$width * $length}]
    set perimeter [expr {2.0 * ($width + $length)}]
    set bias [expr {max(0.0, $bias)}]
    set total 0.0
    foreach {size key} [list $area area [expr {$perimeter - $width}] sidewall $width gate_edge] {
        set total [expr {$total + $size * [dict get $card $key]
            / (1.0 + $bias / [dict get $card ${key}_potential]) ** [dict get $card ${key}_grading]}]
    }
    return [expr {$scale * $total}]
}

# one device's drain on a net at level: junction and the overlap to its gate
proc size::drain {params corner type width level} {
    set vdd [dict get $corner vdd]
    set bias [expr {$type eq "nfet" ? $level : $vdd - $level}]
    set cap [junction $params $type $width $bias [dict get $corner ${type}_junction_scale]]
    return [expr {$cap + [dict get $corner overlap_scale] * [dict get $params ${type}_overlap] * $width}]
}

# channel plus both overlaps of a gate that is on
proc size::gate_on {params corner type width length} {
    set cox [oxide [dict get $params ${type}_oxide_thickness]]
    return [expr {$cox * $width * $length + 2.0 * [dict get $corner overlap_scale] * [dict get $params ${type}_overlap] * $width}]
}

proc size::gate_off {params corner type width} {
    return [expr {2.0 * [dict get $corner overlap_scale] * [dict get $params ${type}_overlap] * $width}]
}

# bitline terms in fF, at the bitline's level in the read window
proc size::bitline_terms {params corner cell} {
    set level [expr {[dict get $corner vdd] - [dict get $params bitline_drop]}]
    set rows [dict get $params rows]
    set pass [expr {[drain $params $corner nfet [dict get $cell pass_width] $level]
        + [dict get $params contact_capacitance]}]
    set terms [list]
    lappend terms "pass-gate drains" [expr {$rows * $pass}] \
        [format "%d x %.3f fF (junction at %.2f V, overlap, contact)" $rows $pass $level]
    set wire [expr {$rows * [dict get $params bitline_pitch] + [dict get $params bitline_run]}]
    lappend terms "bitline wire" [expr {$wire * [dict get $params wire_capacitance]}] \
        [format "%.0f um x %.3f fF/um" $wire [dict get $params wire_capacitance]]
    lappend terms "precharge" [drain $params $corner pfet [dict get $params precharge_width] $level] \
        [format "pfet drain %.2f/%.2f" [dict get $params precharge_width] [dict get $params precharge_length]]
    lappend terms "equaliser" [drain $params $corner pfet [dict get $params equaliser_width] $level] \
        [format "pfet drain %.2f/%.2f" [dict get $params equaliser_width] [dict get $params equaliser_length]]
    lappend terms "write driver" [drain $params $corner nfet [dict get $params write_driver_width] $level] \
        [format "nfet drain %.2f/%.2f" [dict get $params write_driver_width] [dict get $params write_driver_length]]

    # isolation on: both diffusions and the channel
    set width [dict get $params isolation_width]
    set length [dict get $params isolation_length]
    set isolation [expr {2.0 * [junction $params pfet $width [expr {[dict get $corner vdd] - $level}] \
        [dict get $corner pfet_junction_scale]] + [gate_on $params $corner pfet $width $length]}]
    lappend terms "isolation" $isolation [format "pfet %.2f/%.2f on: both diffusions, channel" $width $length]

    # sense-amplifier node: latch drains, the opposite side's gates and the output latch inputs;
    # the pair's nfet is below threshold with its tail floating, and its depleted channel counts
    # as a fraction of the oxide capacitance
    set width [dict get $params sense_nfet_width]
    set length [dict get $params sense_nfet_length]
    set cox [oxide [dict get $params nfet_oxide_thickness]]
    set node [expr {[drain $params $corner nfet $width $level]
        + [drain $params $corner pfet [dict get $params sense_pfet_width] $level]
        + [dict get $params sense_gate_fraction] * $cox * $width * $length + [gate_off $params $corner nfet $width]
        + [gate_off $params $corner pfet [dict get $params sense_pfet_width]]
        + [gate_on $params $corner nfet [dict get $params latch_nfet_width] [dict get $params latch_length]]
        + [gate_off $params $corner pfet [dict get $params latch_pfet_width]]}]
    lappend terms "sense node" $node [format "nfet %.2f/%.2f and pfet %.2f/%.2f drains and gates, latch gates %.2f+%.2f" \
        [dict get $params sense_nfet_width] [dict get $params sense_nfet_length] \
        [dict get $params sense_pfet_width] [dict get $params sense_pfet_length] \
        [dict get $params latch_nfet_width] [dict get $params latch_pfet_width]]
    return $terms
}

proc size::wordline_terms {params corner cell} {
    set columns [dict get $params columns]
    set gate [gate_on $params $corner nfet [dict get $cell pass_width] [dict get $cell pass_length]]
    set terms [list]
    lappend terms "pass-gate gates" [expr {2 * $columns * $gate}] \
        [format "%d x %.3f fF (channel, both overlaps)" [expr {2 * $columns}] $gate]
    set wire [expr {$columns * [dict get $params wordline_pitch] + [dict get $params wordline_run]}]
    lappend terms "wordline wire" [expr {$wire * [dict get $params wire_capacitance]}] \
        [format "%.0f um x %.3f fF/um" $wire [dict get $params wire_capacitance]]
    set half [expr {[dict get $corner vdd] / 2.0}]
    set driver [expr {[drain $params $corner nfet [dict get $params wordline_driver_nfet_width] $half]
        + [drain $params $corner pfet [dict get $params wordline_driver_pfet_width] $half]}]
    lappend terms "driver drains" $driver [format "nfet %.2f and pfet %.2f, %.2f long, at mid-swing" \
        [dict get $params wordline_driver_nfet_width] [dict get $params wordline_driver_pfet_width] \
        [dict get $params wordline_driver_length]]
    return $terms
}

proc size::total {terms} {
    set sum 0.0
    foreach {label value text} $terms {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# split one code adds: uA x ps / fF = mV
proc size::code_split {current step bitline} {
    return [expr {$current * $step / $bitline}]
}

# per corner: C_bit, the current the aim needs, the nominal and 3 sigma weak cell's current and split
proc size::splits {params cell} {
    set k [dict get $params allowance_sigmas]
    set weak [expr {$k * [nfet_sigma $params [dict get $cell pass_width] [dict get $cell pass_length]]}]
    set table [dict create]
    dict for {name corner} [dict get $params corners] {
        set bitline [total [bitline_terms $params $corner $cell]]
        set step [dict get $corner tap_step]
        set nominal [read_current $params $corner $cell 0.0]
        set low [read_current $params $corner $cell $weak]
        dict set table $name [dict create step $step bitline $bitline \
            needed [expr {$bitline * 1e3 * [dict get $params code_split_aim] / $step}] \
            nominal $nominal weak $low \
            split_nominal [code_split $nominal $step $bitline] split_weak [code_split $low $step $bitline]]
    }
    return $table
}

# the smaller of the two margins to the window, as ratios: the largest nominal split against the
# upper bound, the least weak split against the lower bound; greatest where the corner spread
# sits at the geometric centre of the window
proc size::window_score {params table} {
    set high 0.0
    set low Inf
    dict for {name row} $table {
        set high [expr {max($high, [dict get $row split_nominal], [dict get $row split_weak])}]
        set low [expr {min($low, [dict get $row split_nominal], [dict get $row split_weak])}]
    }
    set upper [expr {1e3 * [dict get $params code_split_max]}]
    set lower [expr {1e3 * [dict get $params code_split_min]}]
    if {$high <= 0 || $low <= 0} {
        return [list 0.0 $low $high]
    }
    return [list [expr {min($upper / $high, $low / $lower)}] $low $high]
}

# pass-gate length on the grid with the best window score; the splits fall as the length grows,
# so the score rises to one peak
proc size::pass_length_search {params cell} {
    set grid [dict get $params grid]
    set length [dict get $params length_min]
    set best {}
    while {$length <= [dict get $params length_max] + 1e-9} {
        set probe [dict replace $cell pass_length $length]
        lassign [window_score $params [splits $params $probe]] score low high
        if {$best eq "" || $score > [lindex $best 1]} {
            set best [list $length $score $low $high]
        } elseif {$score < [lindex $best 1] && $high < 1e3 * [dict get $params code_split_min]} {
            break
        }
        set length [expr {round(($length + $grid) / $grid) * $grid}]
    }
    return $best
}

proc size::derive {params} {
    set k [dict get $params allowance_sigmas]
    set corners [dict get $params corners]
    set wmin [dict get $params width_min]

    set pass_width [dict get $params pass_width]
    if {$pass_width < $wmin} {
        error "size: pass_width $pass_width is under the minimum $wmin"
    }

    # pull-down: its 3 sigma within the allowance to begin with
    set down_length [dict get $params pull_down_length]
    set allowance_width $wmin
    while {$k * [nfet_sigma $params $allowance_width $down_length] > [dict get $params pull_down_allowance_max]} {
        set allowance_width [expr {$allowance_width + [dict get $params grid]}]
        if {$allowance_width > 20.0} {
            error "size: no pull-down width meets the allowance"
        }
    }
    set allowance_width [ceiling $params $allowance_width]
    set cell [dict create pass_width $pass_width pass_length [dict get $params length_min] \
        down_width $allowance_width down_length $down_length up_width [dict get $params pull_up_width]]

    # pass-gate length from the code split, then the pull-down from the cell ratio, until both hold
    for {set round 0} {$round < 10} {incr round} {
        lassign [pass_length_search $params $cell] pass_length score low high
        dict set cell pass_length $pass_length
        set needed 0.0
        dict for {name corner} $corners {
            set width [down_width_needed $params $corner $cell]
            if {$width > $needed} {
                set needed $width
                set read_corner $name
            }
        }
        set down_width [expr {max($allowance_width, [ceiling $params $needed])}]
        if {abs($down_width - [dict get $cell down_width]) < 1e-9} {
            break
        }
        dict set cell down_width $down_width
    }
    set pass_ratio [expr {$pass_width / $pass_length}]
    set cell_ratio [expr {([dict get $cell down_width] / $down_length) / $pass_ratio}]
    set cell_ratio_needed [expr {($needed / $down_length) / $pass_ratio}]

    # pull-up from the write
    lassign [up_length_needed $params $cell] up_length up_exact write_corner
    dict set cell up_length $up_length
    set up_width [dict get $cell up_width]
    set pull_up_ratio [expr {($up_width / $up_length) / $pass_ratio}]
    set pull_up_ratio_allowed [expr {($up_width / $up_exact) / $pass_ratio}]

    set table [splits $params $cell]
    set tt [dict get $corners tt]
    return [dict create cell $cell \
        pass_sigma [nfet_sigma $params $pass_width $pass_length] \
        down_sigma [nfet_sigma $params [dict get $cell down_width] $down_length] \
        up_sigma [pfet_sigma $params $up_width $up_length] \
        score $score split_low $low split_high $high \
        cell_ratio $cell_ratio cell_ratio_needed $cell_ratio_needed read_corner $read_corner \
        pull_up_ratio $pull_up_ratio pull_up_ratio_allowed $pull_up_ratio_allowed write_corner $write_corner \
        splits $table \
        bitline_terms [bitline_terms $params $tt $cell] wordline_terms [wordline_terms $params $tt $cell]]
}

# device sizes of a bitcell schematic: name -> {W L}
proc size::schematic_sizes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "size: schematic $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    foreach {match name width length} [regexp -all -inline {name=(\S+) W=([0-9.]+) L=([0-9.]+)} $text] {
        dict set sizes $name [list $width $length]
    }
    foreach name {MPG1 MPG2 MPD1 MPD2 MPU1 MPU2} {
        if {![dict exists $sizes $name]} {
            error "size: schematic $path has no $name"
        }
    }
    return $sizes
}

# lines saying where the schematic's sizes differ from the rule's
proc size::compare_schematic {cell sizes} {
    set lines {}
    foreach {name width length} [list \
            MPG1 [dict get $cell pass_width] [dict get $cell pass_length] \
            MPG2 [dict get $cell pass_width] [dict get $cell pass_length] \
            MPD1 [dict get $cell down_width] [dict get $cell down_length] \
            MPD2 [dict get $cell down_width] [dict get $cell down_length] \
            MPU1 [dict get $cell up_width] [dict get $cell up_length] \
            MPU2 [dict get $cell up_width] [dict get $cell up_length]] {
        lassign [dict get $sizes $name] drawn_width drawn_length
        if {abs($drawn_width - $width) > 1e-6 || abs($drawn_length - $length) > 1e-6} {
            lappend lines [format "%s %s/%s, rule %.2f/%.2f" $name $drawn_width $drawn_length $width $length]
        }
    }
    return $lines
}

# wiring capacitance of each named net in a capacitance-only extraction (Magic's C cards: a net's
# own and its coupling capacitors, summed), in fF; an error for a missing file or net, or a C card
# that does not read
proc size::extracted_wiring {netlist nets} {
    if {[catch {open $netlist} channel]} {
        error "size: can't read the extraction $netlist"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set sums [dict create]
    foreach net $nets {
        dict set sums [string tolower $net] 0.0
    }
    set seen [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        # a number with an optional SPICE scale letter (Magic writes plain exponents)
        set scales {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
        if {[llength $words] < 4 || ![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} [lindex $words 3] -> number unit]
                || ![string is double -strict $number] || ![dict exists $scales [string tolower $unit]]} {
            error "size: a capacitor card of $netlist does not read: $line"
        }
        set value [expr {$number * [dict get $scales [string tolower $unit]]}]
        foreach node [lrange $words 1 2] {
            set node [string tolower $node]
            if {[dict exists $sums $node]} {
                dict set sums $node [expr {[dict get $sums $node] + 1e15 * $value}]
                dict set seen $node 1
            }
        }
    }
    foreach net $nets {
        if {![dict exists $seen [string tolower $net]]} {
            error "size: no capacitance on $net in $netlist"
        }
    }
    return $sums
}

proc size::report {params result path {extracted {}}} {
    set k [dict get $params allowance_sigmas]
    set cell [dict get $result cell]
    set lines {}
    lappend lines "bitcell sizing rule, parameters $path"
    lappend lines ""
    lappend lines [format "%-10s %7s %7s %12s" device "W (um)" "L (um)" "sigma(Vth)"]
    foreach {label width length sigma} [list \
            pass_gate [dict get $cell pass_width] [dict get $cell pass_length] [dict get $result pass_sigma] \
            pull_down [dict get $cell down_width] [dict get $cell down_length] [dict get $result down_sigma] \
            pull_up [dict get $cell up_width] [dict get $cell up_length] [dict get $result up_sigma]] {
        lappend lines [format "%-10s %7.2f %7.2f %9.1f mV" $label $width $length [expr {1e3 * $sigma}]]
    }
    lappend lines ""
    lappend lines [format "CR = %.2f (at least %.2f: %.0f%% of VDD rise in a read at %s, %g sigma)" \
        [dict get $result cell_ratio] [dict get $result cell_ratio_needed] \
        [expr {100 * [dict get $params read_rise_fraction]}] [dict get $result read_corner] $k]
    lappend lines [format "PR = %.3f (at most %.3f: bitline at %.2f V writes at %s, %g sigma)" \
        [dict get $result pull_up_ratio] [dict get $result pull_up_ratio_allowed] \
        [dict get $params write_level] [dict get $result write_corner] $k]
    lappend lines ""
    lappend lines [format "read current and split a delay-line code adds (aim %.0f mV, window %.0f to %.0f mV)" \
        [expr {1e3 * [dict get $params code_split_aim]}] [expr {1e3 * [dict get $params code_split_min]}] \
        [expr {1e3 * [dict get $params code_split_max]}]]
    lappend lines [format "%-8s %8s %10s %11s %12s %9s %13s %10s" corner "tap (ps)" "C_bit (fF)" \
        "needed (uA)" "nominal (uA)" "weak (uA)" "nominal (mV)" "weak (mV)"]
    dict for {name row} [dict get $result splits] {
        lappend lines [format "%-8s %8.1f %10.2f %11.1f %12.1f %9.1f %13.1f %10.1f" $name \
            [dict get $row step] [dict get $row bitline] [dict get $row needed] [dict get $row nominal] \
            [dict get $row weak] [dict get $row split_nominal] [dict get $row split_weak]]
    }
    lappend lines [format "split over the corners %.1f to %.1f mV: pass-gate length %.2f um puts this spread at the geometric centre of the window (margin x%.2f each way)" \
        [dict get $result split_low] [dict get $result split_high] [dict get $cell pass_length] [dict get $result score]]
    lappend lines ""
    foreach {symbol key wire} {C_bit bitline_terms "bitline wire" C_word wordline_terms "wordline wire"} {
        set terms [dict get $result $key]
        if {![dict size $extracted]} {
            lappend lines [format "%-6s = %.1f fF by hand at tt; extracted: not drawn yet" $symbol [total $terms]]
        } else {
            # the drawn wire in place of the hand wire term; devices stay as counted by hand
            set drawn [dict get $extracted $key]
            set hand_wire {}
            foreach {label value text} $terms {
                if {$label eq $wire} {
                    set hand_wire $value
                }
            }
            if {$hand_wire eq ""} {
                error "size: no '$wire' term to set the drawn wire against"
            }
            lappend lines [format "%-6s = %.1f fF by hand at tt; extracted: %.1f fF (the drawn wire %.2f fF in place of %.2f fF by hand)" \
                $symbol [total $terms] [expr {[total $terms] - $hand_wire + $drawn}] $drawn $hand_wire]
        }
        foreach {label value text} $terms {
            lappend lines [format "  %-17s %6.2f fF  %s" $label $value $text]
        }
    }
    return [join $lines \n]
}

proc size::check {params result} {
    if {[dict get $result score] < 1.0} {
        error [format "size: no pass-gate length puts the split of one code inside %.0f to %.0f mV at every corner (best %.1f to %.1f mV)" \
            [expr {1e3 * [dict get $params code_split_min]}] [expr {1e3 * [dict get $params code_split_max]}] \
            [dict get $result split_low] [dict get $result split_high]]
    }
}

proc size::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        error "usage: tclsh scripts/size.tcl PARAMETER-FILE ?BITCELL-SCHEMATIC? ?COLUMN-EXTRACTION?"
    }
    set path [lindex $argv 0]
    set params [load $path]
    set result [derive $params]
    set extracted {}
    if {[llength $argv] == 3} {
        # the drawn column: the larger of the two bitlines with its sense node, and one column's share of a wordline
        # times the columns plus the wire from the drivers to the first column
        # (the bitline's wire and the wire of its sense node, which isolation joins to it in a read)
        set wiring [extracted_wiring [lindex $argv 2] {BL BLB SO SOB WL15}]
        set extracted [dict create \
            bitline_terms [expr {max([dict get $wiring bl] + [dict get $wiring so], [dict get $wiring blb] + [dict get $wiring sob])}] \
            wordline_terms [expr {[dict get $params columns] * [dict get $wiring wl15] + [dict get $params wordline_run] * [dict get $params wire_capacitance]}]]
    }
    puts [report $params $result $path $extracted]
    if {[llength $argv] >= 2} {
        set schematic [lindex $argv 1]
        set differences [compare_schematic [dict get $result cell] [schematic_sizes $schematic]]
        puts ""
        if {[llength $differences]} {
            puts "schematic $schematic differs from the rule: [join $differences {; }]"
            check $params $result
            error "size: the bitcell must carry the rule's sizes"
        } else {
            puts "schematic $schematic carries the rule's sizes"
        }
    }
    check $params $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
