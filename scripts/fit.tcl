source [file join [file dirname [file normalize [info script]]] size.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable marker "# corner constants typed out by tclsh scripts/fit.tcl"
    # a region whose worst point misses by more than this is not written
    variable error_max 0.10
    # the check: the first cut's pass-gate length beside the rule's, corners, and the largest
    # error that passes
    variable check_short 0.25
    variable check_corners {tt ss_cold}
    variable check_max 0.15
}

# value of a corner parameter of the kit's fet parameter file, with corner_factor = 1
proc fit::kit_parameter {path name} {
    if {![file readable $path]} {
        error "fit: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" $text -> base shift]} {
        error "fit: $path has no $name"
    }
    return [expr {$base + $shift}]
}

# junction and overlap capacitance of a process corner against tt
proc fit::capacitance_scales {models process} {
    set here [file join $models parameters_fet_$process.spice]
    set typical [file join $models parameters_fet_tt.spice]
    set scales [dict create]
    foreach {key name} {nfet_junction_scale sw_nsd_pw_cj pfet_junction_scale sw_psd_nw_cj} {
        dict set scales $key [expr {[kit_parameter $here $name] / [kit_parameter $typical $name]}]
    }
    dict set scales overlap_scale [expr {[kit_parameter $typical sw_tox_lv_corner] / [kit_parameter $here sw_tox_lv_corner]}]
    return $scales
}

# the kit's combined models as signoff loads them, at one corner
proc fit::header {pdk corner} {
    set combined [file join $pdk sky130A libs.tech combined]
    set process [dict get $corner process]
    set lines [list "* [dict get $corner name]: $process, [dict get $corner vdd] V, [dict get $corner temp] C"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_nom.spice \
            continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
            corners/$process.spice] {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "fit: no $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# the deck with the header after its title line, run in its own folder
proc fit::run {deck folder header} {
    if {![file readable $deck]} {
        error "fit: cannot read $deck"
    }
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b run.sp >& run.log} message]} {
            error "fit: ngspice failed in $folder: $message (see run.log)"
        }
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*(error|singular|failed|not found).*$} $log line]} {
        error "fit: ngspice in $folder: $line"
    }
    return $log
}

# wrdata table: a header of names, then rows of numbers
proc fit::read_table {path} {
    if {![file readable $path]} {
        error "fit: cannot read $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    close $channel
    if {[llength $lines] < 3} {
        error "fit: $path holds no sweep"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "fit: $path line $number has [llength $fields] fields, the header [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "fit: $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# lengths and widths of the deck's devices: xn1..3 and xp1..3
proc fit::deck_geometry {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param nfet_width=([0-9.]+) pfet_width=([0-9.]+)} $text -> nfet pfet]} {
        error "fit: $deck has no width line"
    }
    set geometry [dict create nfet_width $nfet pfet_width $pfet]
    foreach type {n p} {
        set lengths {}
        foreach index {1 2 3} {
            if {![regexp -line "^x$type$index \[^\n\]* L=(\[0-9.\]+) " $text -> length]} {
                error "fit: $deck has no x$type$index"
            }
            lappend lengths $length
        }
        dict set geometry ${type}fet_lengths $lengths
    }
    return $geometry
}

# the columns that the deck writes for each device type
proc fit::columns {table type} {
    set expected [dict get {
        nfet {v-sweep v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)}
        pfet {v-sweep v(gp) v(dp) v(vdd) i(vp1) i(vp2) i(vp3)}
    } $type]
    if {[lindex $table 0] ne $expected} {
        error "fit: columns [lindex $table 0], expected $expected"
    }
}

# points {vgs vds vsb length width current_uA} from a table with gate, source, drain and three
# currents; a pfet table is turned round (source at vdd)
proc fit::points {table lengths width {type nfet}} {
    columns $table $type
    lassign $table names rows
    set points {}
    foreach row $rows {
        if {$type eq "nfet"} {
            lassign $row - gate source drain
        } else {
            lassign $row - gate drain source
        }
        foreach length $lengths current [lrange $row 4 6] {
            if {$type eq "nfet"} {
                set point [list [expr {$gate - $source}] [expr {$drain - $source}] $source]
            } else {
                set point [list [expr {$source - $gate}] [expr {$source - $drain}] 0.0]
            }
            if {$current <= 0} {
                error "fit: a current of $current A in a sweep that should conduct"
            }
            lappend points [concat $point $length $width [expr {1e6 * $current}]]
        }
    }
    return $points
}

# least squares for two unknowns: rows {f1 f2} fitted to 1
proc fit::solve {rows} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set t1 0.0
    set t2 0.0
    foreach row $rows {
        lassign $row f1 f2
        set s11 [expr {$s11 + $f1 * $f1}]
        set s12 [expr {$s12 + $f1 * $f2}]
        set s22 [expr {$s22 + $f2 * $f2}]
        set t1 [expr {$t1 + $f1}]
        set t2 [expr {$t2 + $f2}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($det) <= 1e-12 * max(1e-300, $s11 * $s22)} {
        return {}
    }
    return [list [expr {($t1 * $s22 - $t2 * $s12) / $det}] [expr {($s11 * $t2 - $s12 * $t1) / $det}]]
}

proc fit::body_term {phi body source} {
    return [expr {$body * (sqrt($phi + $source) - sqrt($phi))}]
}

proc fit::threshold {phi vt slope body length source} {
    return [expr {$vt + $slope / $length + $body * (sqrt($phi + $source) - sqrt($phi))}]
}

# saturated form for a given threshold: W cox / I = (1/vsat)/vov + (E_crit/vsat) L/vov^2 is
# linear in 1/vsat and E_crit/vsat; returns {vsat ecrit} or {} where no fit holds
proc fit::saturated_constants {points cox phi vt slope body} {
    set rows {}
    foreach point $points {
        lassign $point vgs vds vsb length width current
        set overdrive [expr {$vgs - [threshold $phi $vt $slope $body $length $vsb]}]
        if {$overdrive <= 0.01} {
            return {}
        }
        set y [expr {$width * $cox / $current}]
        lappend rows [list [expr {1.0 / $overdrive / $y}] [expr {$length / $overdrive ** 2 / $y}]]
    }
    set solution [solve $rows]
    if {$solution eq ""} {
        return {}
    }
    lassign $solution a b
    if {$a <= 0 || $b <= 0} {
        return {}
    }
    return [list [expr {1.0 / $a}] [expr {$b / $a}]]
}

# constants {vt slope body vsat ecrit}
proc fit::saturated_model {point cox phi constants} {
    lassign $point vgs vds vsb length width
    lassign $constants vt slope body vsat ecrit
    return [size::saturated $width $length [expr {$vgs - [threshold $phi $vt $slope $body $length $vsb]}] \
        $vsat $ecrit $cox]
}

# linear form for a given threshold slope, length offset and E_crit:
# I (L + offset)(1 + vds/(E_crit L)) / (W cox vds) = mu (vgs - slope/L - body - vds/2) - mu vt
proc fit::linear_constants {points cox phi body slope offset ecrit} {
    set rows {}
    foreach point $points {
        lassign $point vgs vds vsb length width current
        set y [expr {$current * ($length + $offset) * (1.0 + $vds / ($ecrit * $length)) / ($width * $cox * $vds)}]
        set x [expr {$vgs - [threshold $phi 0.0 $slope $body $length $vsb] - $vds / 2.0}]
        lappend rows [list [expr {$x / $y}] [expr {-1.0 / $y}]]
    }
    set solution [solve $rows]
    if {$solution eq ""} {
        return {}
    }
    lassign $solution mu product
    if {$mu <= 0} {
        return {}
    }
    # mobility in cm2/Vs from um2/(V ns)
    return [list [expr {$product / $mu}] [expr {10.0 * $mu}]]
}

# constants {vt slope body mobility offset ecrit}
proc fit::linear_model {point cox phi constants} {
    lassign $point vgs vds vsb length width
    lassign $constants vt slope body mobility offset ecrit
    return [size::linear $width $length [expr {$vgs - [threshold $phi $vt $slope $body $length $vsb]}] \
        $vds $mobility $offset $ecrit $cox]
}

# relative errors of a model over points: {rms worst}
proc fit::errors {points model cox phi constants} {
    set sum 0.0
    set worst 0.0
    foreach point $points {
        set current [lindex $point 5]
        set relative [expr {([$model $point $cox $phi $constants] - $current) / $current}]
        set sum [expr {$sum + $relative ** 2}]
        if {abs($relative) > abs($worst)} {
            set worst $relative
        }
    }
    return [list [expr {sqrt($sum / [llength $points])}] $worst]
}

# pattern search from a start, halving the steps down to the tolerance; cost returns Inf where
# it cannot be evaluated
proc fit::minimise {cost start steps tolerance} {
    set here $start
    set best [{*}$cost {*}$here]
    while {[tcl::mathfunc::max {*}$steps] > $tolerance} {
        set moved 0
        for {set i 0} {$i < [llength $here]} {incr i} {
            if {[lindex $steps $i] == 0} {
                continue
            }
            foreach sign {1 -1} {
                set probe [lreplace $here $i $i [expr {[lindex $here $i] + $sign * [lindex $steps $i]}]]
                set value [{*}$cost {*}$probe]
                if {$value < $best} {
                    set best $value
                    set here $probe
                    set moved 1
                    break
                }
            }
        }
        if {!$moved} {
            set steps [lmap step $steps {expr {$step / 2.0}}]
        }
    }
    return [list $here $best]
}

proc fit::saturated_cost {points cox phi vt slope body} {
    if {$body < 0} {
        return Inf
    }
    set constants [saturated_constants $points $cox $phi $vt $slope $body]
    if {$constants eq ""} {
        return Inf
    }
    return [lindex [errors $points fit::saturated_model $cox $phi [concat $vt $slope $body $constants]] 0]
}

# {vt slope body vsat ecrit}: a coarse grid, then a pattern search; with_body 0 holds the body
# factor at 0 (a pfet with its source at its body)
proc fit::saturated {points cox phi {with_body 1}} {
    set start {}
    set best Inf
    set bodies [expr {$with_body ? {0.2 0.5 0.8} : {0.0}}]
    for {set vt 0.1} {$vt < 1.2} {set vt [expr {$vt + 0.1}]} {
        foreach slope {-0.04 0.0 0.04} {
            foreach body $bodies {
                set value [saturated_cost $points $cox $phi $vt $slope $body]
                if {$value < $best} {
                    set best $value
                    set start [list $vt $slope $body]
                }
            }
        }
    }
    if {$start eq ""} {
        error "fit: no saturated fit"
    }
    set steps [list 0.05 0.01 [expr {$with_body ? 0.1 : 0.0}]]
    lassign [minimise [list fit::saturated_cost $points $cox $phi] $start $steps 1e-7] found
    lassign $found vt slope body
    return [concat $vt $slope $body [saturated_constants $points $cox $phi $vt $slope $body]]
}

proc fit::linear_cost {points cox phi body ecrit slope offset} {
    if {$offset < 0} {
        return Inf
    }
    set constants [linear_constants $points $cox $phi $body $slope $offset $ecrit]
    if {$constants eq ""} {
        return Inf
    }
    lassign $constants vt mobility
    return [lindex [errors $points fit::linear_model $cox $phi [list $vt $slope $body $mobility $offset $ecrit]] 0]
}

# {vt slope mobility offset}, with the body factor and E_crit of the saturated fit
proc fit::linear {points cox phi body ecrit} {
    set start {}
    set best Inf
    foreach slope {-0.04 0.0 0.04} {
        for {set offset 0.0} {$offset <= 0.5} {set offset [expr {$offset + 0.05}]} {
            set value [linear_cost $points $cox $phi $body $ecrit $slope $offset]
            if {$value < $best} {
                set best $value
                set start [list $slope $offset]
            }
        }
    }
    if {$start eq ""} {
        error "fit: no linear fit"
    }
    lassign [minimise [list fit::linear_cost $points $cox $phi $body $ecrit] $start {0.01 0.05} 1e-7] found
    lassign $found slope offset
    lassign [linear_constants $points $cox $phi $body $slope $offset $ecrit] vt mobility
    return [list $vt $slope $mobility $offset]
}

# threshold at each length by extrapolation from the point of peak transconductance, less half
# the drain voltage; then vt + slope/L through them: {vt slope}
proc fit::threshold_line {table lengths} {
    columns $table nfet
    lassign $table names rows
    set thresholds {}
    foreach length $lengths column {4 5 6} {
        set peak 0.0
        for {set i 1} {$i < [llength $rows] - 1} {incr i} {
            set before [lindex $rows [expr {$i - 1}]]
            set after [lindex $rows [expr {$i + 1}]]
            set gm [expr {([lindex $after $column] - [lindex $before $column]) / ([lindex $after 1] - [lindex $before 1])}]
            if {$gm > $peak} {
                set peak $gm
                set row [lindex $rows $i]
            }
        }
        if {$peak <= 0} {
            error "fit: no transconductance in the threshold sweep at L $length"
        }
        lassign $row - gate source drain
        lappend thresholds [expr {$gate - $source - [lindex $row $column] / $peak - ($drain - $source) / 2.0}]
    }
    set rows {}
    foreach length $lengths vt $thresholds {
        lappend rows [list [expr {1.0 / $vt}] [expr {1.0 / $length / $vt}]]
    }
    set line [solve $rows]
    if {$line eq ""} {
        error "fit: no threshold line"
    }
    return [list $line $thresholds]
}

# rms and worst error of each length
proc fit::quality {points model cox phi constants} {
    set lengths [lsort -real -unique [lmap point $points {lindex $point 3}]]
    set result {}
    foreach length $lengths {
        set subset {}
        foreach point $points {
            if {[lindex $point 3] == $length} {
                lappend subset $point
            }
        }
        lappend result $length [errors $subset $model $cox $phi $constants]
    }
    return $result
}

# misfit of the threshold line, in the same form as quality (rms and worst relative error)
proc fit::threshold_quality {lengths thresholds vt slope} {
    set result {}
    foreach length $lengths threshold $thresholds {
        set relative [expr {($vt + $slope / $length - $threshold) / $threshold}]
        lappend result $length [list [expr {abs($relative)}] $relative]
    }
    return $result
}

# one corner: run the sweeps and fit
proc fit::corner {params deck folder pdk corner} {
    run $deck $folder [header $pdk $corner]
    set geometry [deck_geometry $deck]
    set phi [dict get $params surface_potential]
    set ncox [size::oxide [dict get $params nfet_oxide_thickness]]
    set pcox [size::oxide [dict get $params pfet_oxide_thickness]]
    set nlengths [dict get $geometry nfet_lengths]
    set nwidth [dict get $geometry nfet_width]

    set saturated [points [read_table [file join $folder fit_nfet_saturated.dat]] $nlengths $nwidth]
    set linear {}
    foreach name {fit_nfet_linear_ground fit_nfet_linear_lifted} {
        lappend linear {*}[points [read_table [file join $folder $name.dat]] $nlengths $nwidth]
    }
    set pfet [points [read_table [file join $folder fit_pfet_saturated.dat]] \
        [dict get $geometry pfet_lengths] [dict get $geometry pfet_width] pfet]

    lassign [saturated $saturated $ncox $phi] vt slope body vsat ecrit
    lassign [linear $linear $ncox $phi $body $ecrit] vt_linear slope_linear mobility offset
    lassign [saturated $pfet $pcox $phi 0] pvt pslope - pvsat pecrit
    lassign [threshold_line [read_table [file join $folder fit_nfet_threshold.dat]] $nlengths] line thresholds
    lassign $line threshold threshold_slope

    set constants [dict create vdd [dict get $corner vdd] \
        nfet_vt $vt nfet_vt_length $slope nfet_body $body nfet_vsat $vsat nfet_ecrit $ecrit \
        nfet_vt_linear $vt_linear nfet_vt_linear_length $slope_linear nfet_mobility $mobility \
        nfet_length_offset $offset nfet_threshold $threshold nfet_threshold_length $threshold_slope \
        pfet_vt $pvt pfet_vt_length $pslope pfet_vsat $pvsat pfet_ecrit $pecrit]
    set quality [dict create \
        "nfet saturated" [quality $saturated fit::saturated_model $ncox $phi [list $vt $slope $body $vsat $ecrit]] \
        "nfet linear" [quality $linear fit::linear_model $ncox $phi \
            [list $vt_linear $slope_linear $body $mobility $offset $ecrit]] \
        "pfet saturated" [quality $pfet fit::saturated_model $pcox $phi [list $pvt $pslope 0.0 $pvsat $pecrit]] \
        "nfet threshold" [threshold_quality $nlengths $thresholds $threshold $threshold_slope]]
    return [list $constants $quality]
}

proc fit::corner_block {name constants scales} {
    set values [dict merge $constants $scales]
    set lines [list "corner $name \{"]
    foreach group {
        {vdd}
        {nfet_vt nfet_vt_length nfet_body nfet_vsat nfet_ecrit}
        {nfet_vt_linear nfet_vt_linear_length nfet_mobility nfet_length_offset}
        {nfet_threshold nfet_threshold_length}
        {pfet_vt pfet_vt_length pfet_vsat pfet_ecrit}
        {nfet_junction_scale pfet_junction_scale overlap_scale}
    } {
        set line "   "
        foreach key $group {
            set value [dict get $values $key]
            append line " $key [format [expr {$key in {nfet_vsat pfet_vsat nfet_mobility} ? "%.1f" : "%.4f"}] $value]"
        }
        lappend lines $line
    }
    lappend lines "\}"
    return $lines
}

# replace the generated block of the parameter file, from its marker line to the end
proc fit::write_block {path lines} {
    variable marker
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\n$marker" $text]
    if {$start < 0 || [string first "\n$marker" $text [expr {$start + 1}]] >= 0} {
        error "fit: $path needs exactly one line beginning '$marker'"
    }
    set head [string range $text 0 $start]
    set channel [open $path w]
    puts -nonewline $channel $head
    puts $channel [join $lines \n]
    close $channel
}

# values that a control block printed: name = number
proc fit::printed {log names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^[regsub -all {[()]} $name {\\&}] = (\\S+)$" $log -> value]
                || ![string is double -strict $value]} {
            error "fit: the run printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

proc fit::cell_parameters {cell names} {
    set line ".param"
    foreach {name value} $names {
        append line " $name=$value"
    }
    return $line
}

# the rule's cell against ngspice: read current and node rise at two pass-gate lengths, and the
# bitline capacitance without the wire and contacts
proc fit::check {path} {
    variable root
    variable check_short
    variable check_corners
    variable check_max
    set params [size::load $path]
    set cell [dict get [size::derive $params] cell]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set corners [limits::corners [file join $root signoff sram.limits.toml]]
    set sizes [list pass_width [dict get $cell pass_width] down_width [dict get $cell down_width] \
        down_length [dict get $cell down_length] up_width [dict get $cell up_width] \
        up_length [dict get $cell up_length]]
    set cells {}
    foreach name {precharge write_driver sense_amp out_latch} {
        set netlist [file join $root build cells $name.spice]
        if {![file readable $netlist]} {
            error "fit: no $netlist (make netlists)"
        }
        lappend cells ".include $netlist"
    }

    set lines {}
    set misses {}
    lappend lines [format "%-8s %8s %12s %12s %8s %14s %14s" corner "L (um)" "ngspice (uA)" "model (uA)" error \
        "rise sim (mV)" "rise model (mV)"]
    set bitlines {}
    foreach name $check_corners {
        set found [lsearch -inline -index 1 [lmap corner $corners {list $corner [dict get $corner name]}] $name]
        if {$found eq ""} {
            error "fit: no corner $name in signoff/sram.limits.toml"
        }
        set corner [lindex $found 0]
        set model_corner [dict get $params corners $name]
        set header [header $pdk $corner]
        set folder [file join $root build fit check $name]

        lappend header [cell_parameters $cell [concat $sizes pass_short $check_short pass_long [dict get $cell pass_length]]]
        set log [run [file join $root benches fit_read.sp] [file join $folder read] $header]
        set values [printed $log {i(vshort) i(vlong) v(q_short) v(q_long)}]
        foreach key {short long} length [list $check_short [dict get $cell pass_length]] {
            set probe [dict replace $cell pass_length $length]
            set simulated [expr {-1e6 * [dict get $values i(v$key)]}]
            set model [size::read_current $params $model_corner $probe 0.0]
            set error [expr {($model - $simulated) / $simulated}]
            if {abs($error) > $check_max} {
                lappend misses "$name read current at L $length"
            }
            lappend lines [format "%-8s %8.2f %12.1f %12.1f %+7.1f%% %14.1f %14.1f" $name $length $simulated $model \
                [expr {100 * $error}] [expr {1e3 * [dict get $values v(q_$key)]}] \
                [expr {1e3 * [size::read_rise $params $model_corner $probe 0.0]}]]
        }

        set header [lrange $header 0 end-1]
        lappend header [cell_parameters $cell [concat $sizes pass_length [dict get $cell pass_length] \
            bitline_drop [dict get $params bitline_drop]]] {*}$cells
        set log [run [file join $root benches fit_bitline.sp] [file join $folder bitline] $header]
        set simulated [dict get [printed $log bitline_ff] bitline_ff]
        set hand 0.0
        foreach {label value text} [size::bitline_terms $params $model_corner $cell] {
            if {$label eq "bitline wire"} {
                continue
            }
            set hand [expr {$hand + $value}]
        }
        set hand [expr {$hand - [dict get $params rows] * [dict get $params contact_capacitance]}]
        set error [expr {($hand - $simulated) / $simulated}]
        if {abs($error) > $check_max} {
            lappend misses "$name bitline capacitance"
        }
        lappend bitlines [format "%-8s C_bit less wire and contacts: ngspice %.2f fF, by hand %.2f fF (%+.1f%%)" \
            $name $simulated $hand [expr {100 * $error}]]
    }
    puts [join [concat $lines $bitlines] \n]
    if {[llength $misses]} {
        error "fit: more than [expr {100 * $check_max}]% off in [join $misses {, }]"
    }
}

proc fit::main {argv} {
    variable root
    variable marker
    variable error_max
    if {[llength $argv] == 2 && [lindex $argv 0] eq "check"} {
        return [check [lindex $argv 1]]
    }
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/fit.tcl ?check? PARAMETER-FILE"
    }
    set path [lindex $argv 0]
    set params [size::load_scalars $path {surface_potential nfet_oxide_thickness pfet_oxide_thickness}]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk sky130A libs.tech combined continuous]
    set deck [file join $root benches fit_fet.sp]
    set corners [limits::corners [file join $root signoff sram.limits.toml]]

    set block [list "$marker (make size-fit) from the dc sweeps of" \
        "# benches/fit_fet.sp at each corner of signoff/sram.limits.toml: vt and body in V, the" \
        "# vt_length and threshold_length terms in V um (divided by L), vsat in km/s, ecrit in V/um," \
        "# mobility in cm2/Vs, length offset in um"]
    set failures {}
    foreach corner $corners {
        set name [dict get $corner name]
        lassign [corner $params $deck [file join $root build fit $name] $pdk $corner] constants quality
        lappend block {*}[corner_block $name $constants [capacitance_scales $models [dict get $corner process]]]
        puts [format "%-8s %s" $name [join [lmap {key value} $constants {format "%s %.4g" $key $value}] " "]]
        dict for {region lengths} $quality {
            set text {}
            foreach {length pair} $lengths {
                lassign $pair rms worst
                lappend text [format "L %.2f rms %.1f%% worst %+.1f%%" $length [expr {100 * $rms}] [expr {100 * $worst}]]
                if {abs($worst) > $error_max} {
                    lappend failures "$name $region L $length"
                }
            }
            puts [format "         %-15s %s" $region [join $text ", "]]
        }
    }
    if {[llength $failures]} {
        error "fit: worst error over [expr {100 * $error_max}]% in [join $failures {, }]; $path left as it was"
    }
    write_block $path $block
    puts "wrote the corner constants into $path"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
