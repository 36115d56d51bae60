# Liberty look-up: a cell's arc delay or transition at an input transition and an output load,
# bilinear inside the table; and the kit library nearest to a corner.
#
#   tclsh scripts/liberty.tcl clk2q      dfxtp_1 clock-to-q (worst of rise and fall), seconds
#   tclsh scripts/liberty.tcl qslew      dfxtp_1 q ramp, 0 to 100 %, seconds (for dac_bridge)
#   tclsh scripts/liberty.tcl lib        the library used
#   tclsh scripts/liberty.tcl arc FILE CELL PIN RELATED KIND SLEW LOAD
#
# clk2q, qslew and lib take the corner from SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP
# (or three arguments: process vdd temp); slew 0.1 ns and load 5 fF. SI units throughout.

namespace eval liberty {
    variable texts
    array set texts {}
    variable slew_default 0.1e-9
    variable load_default 5e-15
}

proc liberty::read {path} {
    variable texts
    if {[info exists texts($path)]} {
        return $texts($path)
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "liberty: no file $path"
    }
    set f [open $path r]
    set text [::read $f]
    close $f
    set texts($path) $text
    return $text
}

# index of the brace that closes the one at $open, skipping comments and strings
proc liberty::close_brace {text open} {
    set depth 0
    set i $open
    while {[regexp -indices -start $i {[{}"]|/\*} $text m]} {
        set j [lindex $m 0]
        switch -- [string index $text $j] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $j
                }
            }
            "\"" {
                set e [string first "\"" $text [expr {$j + 1}]]
                if {$e < 0} { error "liberty: unterminated string" }
                set j $e
            }
            "/" {
                set e [string first "*/" $text [expr {$j + 2}]]
                if {$e < 0} { error "liberty: unterminated comment" }
                set j [expr {$e + 1}]
            }
        }
        set i [expr {$j + 1}]
    }
    error "liberty: unbalanced braces"
}

# body of the first group "type (name) { ... }"
proc liberty::group_text {text type name} {
    set q [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    set re "(?:^|\[\\s;\{\])${type}\\s*\\(\\s*\"?${q}\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m]} {
        return ""
    }
    set open [lindex $m 1]
    set close [close_brace $text $open]
    return [string range $text [expr {$open + 1}] [expr {$close - 1}]]
}

# text before the first cell: the library's own attributes and templates
proc liberty::head {text} {
    if {![regexp -indices {(?:^|[\s;\}])cell\s*\(} $text m]} {
        error "liberty: no cell in the library"
    }
    return [string range $text 0 [lindex $m 0]]
}

proc liberty::tokens {body} {
    regsub -all {/\*.*?\*/} $body " " body
    regsub -all {\\\n} $body " " body
    set re {"[^"]*"|[{}():;,]|[^\s{}():;,"\\]+}
    regsub -all $re $body "" rest
    if {[string trim $rest] ne ""} {
        error "liberty: garbled text near \"[string range [string trim $rest] 0 20]\""
    }
    return [regexp -all -inline $re $body]
}

proc liberty::unquote {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        return [string range $s 1 end-1]
    }
    return $s
}

# group node: {type args attrs complex children}; attrs and complex are dicts
proc liberty::parse {body} {
    set toks [tokens $body]
    set i 0
    set node [parse_stmts $toks i]
    if {$i != [llength $toks]} {
        error "liberty: unexpected \"[lindex $toks $i]\""
    }
    return [list "" {} {*}$node]
}

proc liberty::parse_stmts {toks iv} {
    upvar 1 $iv i
    set attrs [dict create]
    set complex [dict create]
    set children {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            break
        }
        if {$t eq ";"} {
            incr i
            continue
        }
        if {[string first $t "{}():;,"] >= 0} {
            error "liberty: unexpected \"$t\""
        }
        set next [lindex $toks [expr {$i + 1}]]
        if {$next eq ":"} {
            incr i 2
            set v {}
            while {$i < $n && [lindex $toks $i] ni {";" "\}"}} {
                lappend v [unquote [lindex $toks $i]]
                incr i
            }
            if {[llength $v] == 0} {
                error "liberty: attribute $t has no value"
            }
            dict set attrs $t [join $v " "]
        } elseif {$next eq "("} {
            incr i 2
            set args {}
            set expect_arg 1
            while {1} {
                if {$i >= $n} {
                    error "liberty: unclosed ( after $t"
                }
                set a [lindex $toks $i]
                incr i
                if {$a eq ")"} {
                    break
                } elseif {$a eq ","} {
                    set expect_arg 1
                } elseif {[string first $a "{}():;"] >= 0} {
                    error "liberty: unexpected \"$a\" in $t (...)"
                } else {
                    lappend args [unquote $a]
                }
            }
            if {[lindex $toks $i] eq "\{"} {
                incr i
                set sub [parse_stmts $toks i]
                if {[lindex $toks $i] ne "\}"} {
                    error "liberty: unclosed group $t"
                }
                incr i
                lappend children [list $t $args {*}$sub]
            } else {
                dict set complex $t $args
            }
        } else {
            error "liberty: unexpected \"$t\""
        }
    }
    return [list $attrs $complex $children]
}

proc liberty::children {node type} {
    set out {}
    foreach c [lindex $node 4] {
        if {[lindex $c 0] eq $type} {
            lappend out $c
        }
    }
    return $out
}

proc liberty::attr {node name} {
    set a [lindex $node 2]
    if {[dict exists $a $name]} {
        return [dict get $a $name]
    }
    return ""
}

proc liberty::numbers {s what} {
    set out {}
    foreach x [split $s ","] {
        set x [string trim $x]
        if {![string is double -strict $x]} {
            error "liberty: $what holds \"$x\", not a number"
        }
        lappend out [expr {double($x)}]
    }
    return $out
}

# seconds and farads for one library unit
proc liberty::units {text} {
    set h [head $text]
    if {![regexp {time_unit\s*:\s*"?\s*([0-9.]+)\s*(ps|ns|us)\s*"?} $h -> n u]} {
        error "liberty: no time_unit"
    }
    set tu [expr {$n * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $u]}]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(ff|pf|nf)"?\s*\)} $h -> n u]} {
        error "liberty: no capacitive_load_unit"
    }
    set cu [expr {$n * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} $u]}]
    return [list $tu $cu]
}

# segment and fraction of x on an increasing axis; outside the table is an error
proc liberty::locate {xs x what} {
    set n [llength $xs]
    if {$n == 1} {
        return [list 0 0.0]
    }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs [expr {$k - 1}]]} {
            error "liberty: $what index not increasing"
        }
    }
    set lo [lindex $xs 0]
    set hi [lindex $xs end]
    if {$x < $lo || $x > $hi} {
        error "liberty: $what $x outside the table ($lo to $hi)"
    }
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x <= [lindex $xs [expr {$k + 1}]]} {
            break
        }
    }
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    return [list $k [expr {($x - $x0) / ($x1 - $x0)}]]
}

# value of one table at input transition and load, in library units
proc liberty::lookup {text table slew load} {
    set tname [lindex $table 1 0]
    set tmpl [list "" {} {} {} {}]
    if {$tname ne "" && $tname ne "scalar"} {
        set tt [group_text [head $text] lu_table_template $tname]
        if {$tt eq ""} {
            error "liberty: no lu_table_template $tname"
        }
        set tmpl [parse $tt]
    }
    set vars {}
    set axes {}
    foreach k {1 2} {
        set v [attr $tmpl variable_$k]
        set ix [dict merge [lindex $tmpl 3] [lindex $table 3]]
        if {$v eq ""} {
            continue
        }
        if {![dict exists $ix index_$k]} {
            error "liberty: $tname has no index_$k"
        }
        lappend vars $v
        lappend axes [numbers [join [dict get $ix index_$k] ","] index_$k]
    }
    if {![dict exists [lindex $table 3] values]} {
        error "liberty: [lindex $table 0] has no values"
    }
    set rows {}
    foreach r [dict get [lindex $table 3] values] {
        lappend rows [numbers $r values]
    }
    set point {}
    foreach v $vars {
        switch -- $v {
            input_net_transition - input_transition_time - related_pin_transition {
                lappend point $slew
            }
            total_output_net_capacitance {
                lappend point $load
            }
            default {
                error "liberty: table variable $v not handled"
            }
        }
    }
    switch -- [llength $axes] {
        0 {
            if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
                error "liberty: scalar table with [llength $rows] rows"
            }
            return [lindex $rows 0 0]
        }
        1 {
            set xs [lindex $axes 0]
            set vals [concat {*}$rows]
            if {[llength $vals] != [llength $xs]} {
                error "liberty: [llength $vals] values for [llength $xs] index points"
            }
            lassign [locate $xs [lindex $point 0] [lindex $vars 0]] k f
            if {[llength $xs] == 1} {
                return [lindex $vals 0]
            }
            set y0 [lindex $vals $k]
            set y1 [lindex $vals [expr {$k + 1}]]
            return [expr {$y0 + $f * ($y1 - $y0)}]
        }
        2 {
            lassign $axes xs ys
            if {[llength $rows] != [llength $xs]} {
                error "liberty: [llength $rows] rows for [llength $xs] index_1 points"
            }
            foreach r $rows {
                if {[llength $r] != [llength $ys]} {
                    error "liberty: a row of [llength $r] values for [llength $ys] index_2 points"
                }
            }
            lassign [locate $xs [lindex $point 0] [lindex $vars 0]] i fx
            lassign [locate $ys [lindex $point 1] [lindex $vars 1]] j fy
            set i1 [expr {[llength $xs] > 1 ? $i + 1 : $i}]
            set j1 [expr {[llength $ys] > 1 ? $j + 1 : $j}]
            set v00 [lindex $rows $i $j]
            set v01 [lindex $rows $i $j1]
            set v10 [lindex $rows $i1 $j]
            set v11 [lindex $rows $i1 $j1]
            set a [expr {$v00 + $fy * ($v01 - $v00)}]
            set b [expr {$v10 + $fy * ($v11 - $v10)}]
            return [expr {$a + $fx * ($b - $a)}]
        }
    }
}

# delay or transition of an arc, seconds; slew in seconds, load in farads
proc liberty::arc {path cell pin related kind slew load} {
    if {$kind ni {cell_rise cell_fall rise_transition fall_transition}} {
        error "liberty: unknown table kind $kind"
    }
    set text [read $path]
    lassign [units $text] tu cu
    set body [group_text $text cell $cell]
    if {$body eq ""} {
        error "liberty: no cell $cell in $path"
    }
    set node [parse $body]
    set pins {}
    foreach p [children $node pin] {
        if {[lindex $p 1 0] eq $pin} {
            lappend pins $p
        }
    }
    if {[llength $pins] == 0} {
        error "liberty: no pin $pin on $cell"
    }
    set found {}
    foreach t [children [lindex $pins 0] timing] {
        if {[attr $t related_pin] ne $related} {
            continue
        }
        foreach tab [children $t $kind] {
            lappend found $tab
        }
    }
    if {[llength $found] == 0} {
        error "liberty: no $kind arc $related -> $pin on $cell"
    }
    if {[llength $found] > 1} {
        error "liberty: [llength $found] $kind arcs $related -> $pin on $cell"
    }
    set v [lookup $text [lindex $found 0] [expr {$slew / $tu}] [expr {$load / $cu}]]
    return [expr {$v * $tu}]
}

# kit library nearest a corner: nearest temperature, then nearest supply, of the process's
# libraries; sf and fs (skewed, at low supply in this design) take the ss library at that
# temperature, the kit having no skewed standard-cell library
proc liberty::corner_lib {process vdd temp {dir ""}} {
    if {$dir eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set dir [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    }
    switch -- $process {
        tt - ss - ff { set p $process }
        sf - fs { set p ss }
        default { error "liberty: unknown process $process" }
    }
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "liberty: corner needs numbers, not vdd \"$vdd\" temp \"$temp\""
    }
    set best ""
    foreach f [lsort [glob -nocomplain -directory $dir sky130_fd_sc_hd__${p}_*.lib]] {
        if {![regexp "^sky130_fd_sc_hd__${p}_(n?)(\\d+)C_(\\d)v(\\d+)\\.lib\$" [file tail $f] \
                -> neg t v1 v2]} {
            continue
        }
        set t [scan $t %d]
        if {$neg eq "n"} {
            set t [expr {-$t}]
        }
        set v [expr {double("$v1.$v2")}]
        set key [list [expr {abs($t - $temp)}] [expr {abs($v - $vdd)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $bkey 0] ||
            ([lindex $key 0] == [lindex $bkey 0] && [lindex $key 1] < [lindex $bkey 1])} {
            set best $f
            set bkey $key
        }
    }
    if {$best eq ""} {
        error "liberty: no $p library in $dir"
    }
    return $best
}

proc liberty::env_corner {} {
    foreach n {PROCESS VDD TEMP} {
        if {![info exists ::env(SIGNOFF_$n)] || $::env(SIGNOFF_$n) eq ""} {
            error "liberty: SIGNOFF_$n is not set"
        }
    }
    return [list $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
}

# worst (largest) of several tables of one arc
proc liberty::worst {path cell pin related kinds slew load} {
    set out {}
    foreach k $kinds {
        lappend out [arc $path $cell $pin $related $k $slew $load]
    }
    return [tcl::mathfunc::max {*}$out]
}

proc liberty::clk2q {lib} {
    variable slew_default
    variable load_default
    return [worst $lib sky130_fd_sc_hd__dfxtp_1 Q CLK {cell_rise cell_fall} \
                $slew_default $load_default]
}

# q ramp for a dac_bridge, which ramps 0 to 100 %: the table's transition over its thresholds
proc liberty::qslew {lib} {
    set h [head [read $lib]]
    set span {}
    foreach e {rise fall} {
        if {![regexp "slew_lower_threshold_pct_$e\\s*:\\s*(\[0-9.\]+)" $h -> lo] ||
            ![regexp "slew_upper_threshold_pct_$e\\s*:\\s*(\[0-9.\]+)" $h -> hi]} {
            error "liberty: no slew thresholds for $e"
        }
        lappend span [expr {($hi - $lo) / 100.0}]
    }
    variable slew_default
    variable load_default
    set ramp {}
    foreach k {rise_transition fall_transition} sp $span {
        set t [arc $lib sky130_fd_sc_hd__dfxtp_1 Q CLK $k $slew_default $load_default]
        lappend ramp [expr {$t / $sp}]
    }
    return [tcl::mathfunc::max {*}$ramp]
}

proc liberty::main {argv} {
    set cmd [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $cmd {
        clk2q - qslew - lib {
            if {[llength $rest] == 3} {
                set c $rest
            } elseif {[llength $rest] == 0} {
                set c [env_corner]
            } else {
                error "usage: liberty.tcl $cmd ?process vdd temp?"
            }
            set lib [corner_lib {*}$c]
            switch -- $cmd {
                clk2q { puts [format %.4e [clk2q $lib]] }
                qslew { puts [format %.4e [qslew $lib]] }
                lib { puts $lib }
            }
        }
        arc {
            if {[llength $rest] != 7} {
                error "usage: liberty.tcl arc FILE CELL PIN RELATED KIND SLEW LOAD"
            }
            puts [format %.4e [arc {*}$rest]]
        }
        default {
            error "usage: liberty.tcl clk2q|qslew|lib ?process vdd temp? | arc ..."
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
