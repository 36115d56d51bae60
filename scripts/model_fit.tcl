# fits of the read-path model's parameters to its blocks' transistor runs
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval model {}

# least-squares line through the samples whose value lies within [low, high]: slope, intercept
proc model::line_fit {times values low high} {
    set n 0
    set st 0.0
    set sv 0.0
    set stt 0.0
    set stv 0.0
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "model: sample '$t $v' is not a number"
        }
        if {$v < $low || $v > $high} {
            continue
        }
        incr n
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
        set stt [expr {$stt + $t * $t}]
        set stv [expr {$stv + $t * $v}]
    }
    set det [expr {$n * $stt - $st * $st}]
    if {$n < 3 || $det == 0.0} {
        error "model: $n samples between $low and $high, too few for a line"
    }
    set slope [expr {($n * $stv - $st * $sv) / $det}]
    return [list $slope [expr {($sv - $slope * $st) / $n}]]
}

# first-order lag y' = (k x - y) / tau over the samples from t_from to t_to, starting at y = x = 0,
# fitted to the response: k and tau (tau from the grid, k by least squares at each tau)
proc model::lag_fit {times drive response t_from t_to {taus {}}} {
    if {![llength $taus]} {
        for {set ps 5} {$ps <= 400} {incr ps 1} {
            lappend taus [expr {$ps * 1e-12}]
        }
    }
    set ts {}
    set xs {}
    set ys {}
    foreach t $times x $drive y $response {
        if {$t >= $t_from && $t <= $t_to} {
            lappend ts $t
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $ts] < 5} {
        error "model: [llength $ts] samples from $t_from to $t_to, too few for the lag"
    }
    set best {}
    foreach tau $taus {
        # the lag of x alone (k = 1), exact for x linear within each step
        set lagged {}
        set y 0.0
        set previous_t [lindex $ts 0]
        set previous_x [lindex $xs 0]
        foreach t $ts x $xs {
            set h [expr {$t - $previous_t}]
            if {$h > 0} {
                set e [expr {exp(-$h / $tau)}]
                set slope [expr {($x - $previous_x) / $h}]
                set y [expr {$previous_x + ($y - $previous_x) * $e + $slope * ($h - $tau * (1 - $e))}]
            }
            lappend lagged $y
            set previous_t $t
            set previous_x $x
        }
        set syy 0.0
        set sry 0.0
        foreach l $lagged r $ys {
            set syy [expr {$syy + $l * $l}]
            set sry [expr {$sry + $l * $r}]
        }
        if {$syy == 0.0} {
            continue
        }
        set k [expr {$sry / $syy}]
        set residue 0.0
        foreach l $lagged r $ys {
            set residue [expr {$residue + ($r - $k * $l) ** 2}]
        }
        if {![llength $best] || $residue < [lindex $best 2]} {
            set best [list $k $tau $residue]
        }
    }
    if {![llength $best]} {
        error "model: the drive is zero from $t_from to $t_to"
    }
    return [lrange $best 0 1]
}

# regeneration: resolve times against the splits they started from, t = t_ref + tau ln(v_ref / dv);
# returns t at v_ref and tau
proc model::resolve_fit {splits times v_ref} {
    set lns {}
    foreach dv $splits {
        if {![string is double -strict $dv] || $dv <= 0} {
            error "model: split '$dv' is not a positive number"
        }
        lappend lns [expr {log($v_ref / $dv)}]
    }
    if {[llength $lns] < 2} {
        error "model: [llength $lns] resolve times, at least 2 needed"
    }
    lassign [model::line_fit $lns $times -1e30 1e30] tau t_ref
    return [list $t_ref $tau]
}

# the least split from which the amplifier resolves the right way at every larger size, either
# sign: pairs of split (signed) and outcome (1: the sign of the split won)
proc model::offset {outcomes} {
    set sizes {}
    dict for {split right} $outcomes {
        if {![string is double -strict $split] || $split == 0 || $right ni {0 1}} {
            error "model: outcome '$split $right' is not a signed split and 0 or 1"
        }
        dict lappend sizes [expr {abs($split)}] $right
    }
    set least {}
    foreach size [lsort -real -decreasing [dict keys $sizes]] {
        set results [dict get $sizes $size]
        if {[llength $results] != 2} {
            error "model: split $size was not tried in both signs"
        }
        if {0 in $results} {
            break
        }
        set least $size
    }
    if {$least eq ""} {
        error "model: the amplifier resolves wrong at the largest split tried"
    }
    return $least
}

# the parameter file that model/read_path.sv loads
proc model::params_text {params title} {
    set lines [list "# $title"]
    dict for {name value} $params {
        if {![string is double -strict $value]} {
            error "model: parameter $name is '$value'"
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    return "[join $lines \n]\n"
}

# percent error of a model figure against the transistors'
proc model::error_pct {model transistors} {
    if {![string is double -strict $model] || ![string is double -strict $transistors] || $transistors == 0} {
        error "model: can't compare '$model' with '$transistors'"
    }
    return [expr {abs($model - $transistors) / abs($transistors) * 100.0}]
}

# the figures that a bench printed as "name = number" lines; at least one, each once
proc model::figures {text} {
    set figures [deck::printed $text model]
    if {![dict size $figures]} {
        error "model: no figures printed"
    }
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "model: '$name = $value' is not name = number"
        }
    }
    return $figures
}

# the model's table of codes from its bench's output: a dict code -> {pass dv_bl_mv dv_so_mv sae_ns
# access_ns}, every code 0..15 once
proc model::codes {text} {
    set table [dict create]
    foreach line [split $text \n] {
        if {![string match "model code *" $line]} {
            continue
        }
        if {![regexp {^model code (\d+) pass ([01]) dv_bl_mv (\S+) dv_so_mv (\S+) sae_ns (\S+) access_ns (\S+)$} \
                $line -> code pass dv so sae access]} {
            error "model: can't read '$line'"
        }
        if {[dict exists $table $code]} {
            error "model: code $code twice"
        }
        foreach value [list $dv $so $sae $access] {
            if {![string is double -strict $value]} {
                error "model: '$value' in '$line' is not a number"
            }
        }
        dict set table $code [dict create pass $pass dv_bl_mv $dv dv_so_mv $so sae_ns $sae access_ns $access]
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $table $code]} {
            error "model: no line for code $code"
        }
    }
    return $table
}
