# setup and hold of the core's input latches against CLK (benches/setup_hold.tcl): the data pin's
# schedule in a run, the judgement of one run's waveforms, the bisection over the data edge's time,
# and the record that make setup-hold writes from the runs' printed figures
source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
namespace eval setup_hold {
    # classes in the order they are printed
    variable classes {cen we a d code}
    # the latch output's delay may grow by this share over its delay with the data early
    variable pushout 0.10
    # the latched output may move this share of the supply towards the other level
    variable excursion 0.10
}

# the data pin's changes in a run whose CLK rises once, at EDGE: the pin starts at the level other
# than LEVEL and moves to LEVEL 3.2 ns before EDGE (the reference, with the latch open). KIND setup:
# back 2.3 ns before EDGE, then to LEVEL at TIME. KIND hold: away from LEVEL at TIME. The initial
# level and a list of time and level for deck::pwl
proc setup_hold::schedule {edge level kind time} {
    if {$level ni {0 1}} {
        error "setup_hold: the level is 0 or 1, not '$level'"
    }
    if {$kind ni {setup hold}} {
        error "setup_hold: the kind is setup or hold, not '$kind'"
    }
    foreach value [list $edge $time] {
        if {![string is double -strict $value]} {
            error "setup_hold: '$value' is no time"
        }
    }
    set reference [expr {$edge - 3.2e-9}]
    if {$reference < 0.1e-9} {
        error "setup_hold: the edge at $edge leaves no room for the reference"
    }
    set other [expr {1 - $level}]
    if {$kind eq "setup"} {
        if {$time <= $edge - 2.0e-9 || $time >= $edge + 1.5e-9} {
            error "setup_hold: the setup edge [format %.4g $time] lies outside 2 ns before to 1.5 ns after the clock"
        }
        return [list $other [list $reference $level [expr {$edge - 2.3e-9}] $other $time $level]]
    }
    if {$time <= $edge - 2.7e-9 || $time >= $edge + 1.5e-9} {
        error "setup_hold: the hold edge [format %.4g $time] lies outside 2.7 ns before to 1.5 ns after the clock"
    }
    return [list $other [list $reference $level $time $other]]
}

# one run's waveforms: times and values of the CLK pin, the data pin and the latch output, with
# EDGE, LEVEL and KIND as given to schedule, VDD the supply; the run lasts at least 2 ns past EDGE.
# A dict:
#   clock_ps      the CLK pin's 50% rise (ps)
#   reference_ps  data pin 50% to output 50% with the latch open, 3.2 ns before the clock
#   time_ps       setup: the clock less the data edge, both at the pins; hold: the data edge less
#                 the clock
#   delay_ps      setup: data pin to output at the data edge, empty where the output did not follow
#   move          setup: the output's distance from LEVEL 2 ns after the clock; hold: its largest
#                 distance from LEVEL from the data edge to then; a share of the supply
#   pass          setup: the output followed within (1 + pushout) of the reference, did not turn
#                 back, and ends within the excursion of LEVEL; hold: move within the excursion
proc setup_hold::judge {times clock data output edge level kind vdd} {
    variable pushout
    variable excursion
    if {$level ni {0 1}} {
        error "setup_hold: the level is 0 or 1, not '$level'"
    }
    if {$kind ni {setup hold}} {
        error "setup_hold: the kind is setup or hold, not '$kind'"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "setup_hold: the supply '$vdd' is no voltage"
    }
    foreach {name values} [list clock $clock data $data output $output] {
        if {[llength $values] != [llength $times]} {
            error "setup_hold: the $name column has [llength $values] values for [llength $times] times"
        }
    }
    set half [expr {$vdd / 2.0}]
    set to [expr {$level ? "rise" : "fall"}]
    set away [expr {$level ? "fall" : "rise"}]
    set stop [expr {$edge + 2e-9}]
    if {[lindex $times end] < $stop} {
        error "setup_hold: the run ends at [lindex $times end], before [format %.4g $stop]"
    }

    set rises [waves::crossings $times $clock $half rise 0 $stop]
    if {[llength $rises] != 1 || abs([lindex $rises 0] - $edge) > 0.5e-9} {
        error "setup_hold: the CLK pin rises [llength $rises] times, not once near $edge"
    }
    set clock_at [lindex $rises 0]

    set towards [waves::crossings $times $data $half $to 0 $stop]
    set leaving [waves::crossings $times $data $half $away 0 $stop]
    set count [expr {$kind eq "setup" ? 2 : 1}]
    if {[llength $towards] != $count || [llength $leaving] != 1} {
        error "setup_hold: the data pin crosses [llength $towards] times towards $level and [llength $leaving] away, not $count and 1"
    }
    set reference_data [lindex $towards 0]
    set followed [waves::crossings $times $output $half $to $reference_data [lindex $leaving 0]]
    if {[llength $followed] != 1} {
        error "setup_hold: the output does not follow the data with the latch open"
    }
    set reference [expr {[lindex $followed 0] - $reference_data}]
    set target [expr {$level * $vdd}]

    if {$kind eq "setup"} {
        set data_at [lindex $towards 1]
        set followed [waves::crossings $times $output $half $to $data_at $stop]
        set delay ""
        if {[llength $followed]} {
            set delay [expr {[lindex $followed 0] - $data_at}]
        }
        set move [expr {abs([waves::value_at $times $output $stop] - $target) / $vdd}]
        set pass [expr {$delay ne "" && $delay <= (1.0 + $pushout) * $reference && $move <= $excursion
            && ![llength [waves::crossings $times $output $half $away $data_at $stop]]}]
        set time [expr {$clock_at - $data_at}]
    } else {
        set data_at [lindex $leaving 0]
        set delay ""
        set move [expr {max(abs([waves::value_at $times $output $data_at] - $target),
            abs([waves::value_at $times $output $stop] - $target))}]
        foreach t $times v $output {
            if {$t > $data_at && $t < $stop} {
                set move [expr {max($move, abs($v - $target))}]
            }
        }
        set move [expr {$move / $vdd}]
        set pass [expr {$move <= $excursion}]
        set time [expr {$data_at - $clock_at}]
    }
    return [dict create clock_ps [expr {$clock_at * 1e12}] reference_ps [expr {$reference * 1e12}] \
        time_ps [expr {$time * 1e12}] delay_ps [expr {$delay eq "" ? "" : $delay * 1e12}] move $move pass $pass]
}

# bisection of several brackets at once: each bracket is {passing failing}, two times of the data
# edge; COMMAND, called with one time a bracket, returns a list of {pass result} a bracket. The ends
# are tried first and must pass and fail as named. Halves every bracket until its ends lie within
# RESOLUTION. A list a bracket of {passing result failing}, the result of the run at the passing end;
# the number of runs in the variable RUNS of the caller, if named
proc setup_hold::bisect {command brackets resolution {runs ""}} {
    if {$runs ne ""} {
        upvar 1 $runs count
    }
    set count 0
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "setup_hold: the resolution '$resolution' is no positive time"
    }
    if {![llength $brackets]} {
        error "setup_hold: no bracket to bisect"
    }
    foreach bracket $brackets {
        if {[llength $bracket] != 2 || ![string is double -strict [lindex $bracket 0]]
                || ![string is double -strict [lindex $bracket 1]] || [lindex $bracket 0] == [lindex $bracket 1]} {
            error "setup_hold: a bracket is two different times, not '$bracket'"
        }
    }

    set passing [lmap bracket $brackets {lindex $bracket 0}]
    set failing [lmap bracket $brackets {lindex $bracket 1}]
    set results [setup_hold::try $command $passing [llength $brackets] count]
    foreach outcome $results time $passing {
        if {![lindex $outcome 0]} {
            error "setup_hold: the passing end [format %.4g $time] of a bracket fails"
        }
    }
    set kept [lmap outcome $results {lindex $outcome 1}]
    foreach outcome [setup_hold::try $command $failing [llength $brackets] count] time $failing {
        if {[lindex $outcome 0]} {
            error "setup_hold: the failing end [format %.4g $time] of a bracket passes"
        }
    }

    while 1 {
        set open 0
        set middles {}
        foreach good $passing bad $failing {
            if {abs($bad - $good) > $resolution} {
                incr open
                lappend middles [expr {($good + $bad) / 2.0}]
            } else {
                lappend middles $good
            }
        }
        if {!$open} {
            break
        }
        set outcomes [setup_hold::try $command $middles [llength $brackets] count]
        set index 0
        foreach middle $middles outcome $outcomes {
            if {abs([lindex $failing $index] - [lindex $passing $index]) > $resolution} {
                if {[lindex $outcome 0]} {
                    lset passing $index $middle
                    lset kept $index [lindex $outcome 1]
                } else {
                    lset failing $index $middle
                }
            }
            incr index
        }
    }
    return [lmap good $passing result $kept bad $failing {list $good $result $bad}]
}

proc setup_hold::try {command times count counter} {
    upvar 1 $counter runs
    incr runs
    set outcomes [{*}$command $times]
    if {[llength $outcomes] != $count} {
        error "setup_hold: a run gave [llength $outcomes] outcomes for $count brackets"
    }
    foreach outcome $outcomes {
        if {[llength $outcome] != 2 || ![string is boolean -strict [lindex $outcome 0]]} {
            error "setup_hold: a run's outcome is a pass flag and a result, not '$outcome'"
        }
    }
    return $outcomes
}

# the worse of the two levels: the larger time
proc setup_hold::worst {rise fall} {
    foreach value [list $rise $fall] {
        if {![string is double -strict $value]} {
            error "setup_hold: '$value' is no time"
        }
    }
    return [expr {max($rise, $fall)}]
}

# the figures a run of the bench printed ("name = number" lines) that the record needs: setup and
# hold of every class, each level's too, and the open latch's delays; an error for one missing or
# garbled
proc setup_hold::figures {text} {
    variable classes
    set found [deck::printed $text setup_hold]
    set wanted {}
    foreach class $classes {
        foreach kind {setup hold} {
            lappend wanted ${kind}_${class}_ps ${kind}_${class}_high_ps ${kind}_${class}_low_ps
        }
        lappend wanted reference_${class}_high_ps reference_${class}_low_ps
    }
    lappend wanted runs cpu_s
    set figures [dict create]
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "setup_hold: the run printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "setup_hold: $name is '$value', no number"
        }
        dict set figures $name $value
    }
    foreach class $classes {
        foreach kind {setup hold} {
            set worst [setup_hold::worst [dict get $figures ${kind}_${class}_high_ps] [dict get $figures ${kind}_${class}_low_ps]]
            if {abs($worst - [dict get $figures ${kind}_${class}_ps]) > 0.01} {
                error "setup_hold: ${kind}_${class}_ps is not the worse of its two levels"
            }
        }
    }
    return $figures
}

# the record (doc/records/setup_hold.md) of make setup-hold: RUNS is a list of dicts, one a corner,
# with corner, command, commit and either figures (setup_hold::figures) or failed (the reason);
# STAMP names the date and the commit. The record's lines
proc setup_hold::record {runs stamp} {
    variable classes
    variable pushout
    variable excursion
    set pins [dict create cen "CEN (CEN_L)" we "WE (WE_L)" a "A0 (AL0)" d "D0 (DL0)" code "C0 (CL0)"]
    set lines [list "Generated by `make setup-hold` (scripts/setup_hold_record.tcl, benches/setup_hold.tcl through signoff sim setup_hold --samples 0), $stamp. Rerun it rather than edit this file." ""]
    lappend lines "# Input latch setup and hold" "" \
        "The core's inputs (CEN, WE, A, D and the code C from the controller) are captured by the input latches, which are open while CLK is low and the access is off and close when CLK rises (LEN and LENB from the timing cell); the data latches open only when WE asks for a write, and the code latches only when a code input differs from the latched code (the latch enable cell). The `setup_hold` bench simulates the timing cell, the delay line and the wordline decoder with every input latch of the core and the latch enable cell, CLK through a kit buf_4 and every input through a kit buf_2 with 100 ps source edges, as the core's other benches drive them. The latch measured in each class drives what it drives in the core: CEN_L and WE_L the timing cell, AL0 the decoder, CL0 the delay line, DL0 a write driver with a precharge cell and 42 fF bitlines. The loads of the other 15 columns on WDEN and PRE_B, and the sense amplifiers and output latches on SAE and ISO, are lumped capacitors of their gates. Devices are nominal (no mismatch) and every block is the schematic. Each run starts from the idle state that a precharge leaves (CLK low, the latches open, the access off), moves the data pin once 3.2 ns before the clock's rise to take the open latch's delay, and then sets up or holds a level against that rise." "" \
        "Times are taken between 50% crossings at the core's pins. Setup is the clock's rise less the data edge: the latest data edge at which the latch takes the new level with the delay from the data pin to its output at most [expr {round(100 * (1 + $pushout))}]% of that delay with the latch open, without turning back, and within [expr {round(100 * $excursion)}]% of the supply of the level 2 ns after the clock. Hold is the data edge less the clock's rise: the earliest data edge at which the latch's output moves by at most [expr {round(100 * $excursion)}]% of the supply. Each is found by bisection of the data edge to 1 ps, for a 1 (high) and a 0 (low) taken or kept. A negative setup means that the data may arrive after the clock's rise. The address, data and code latches are measured in the same runs, in a write (WE high), as none of them reaches LEN. CEN and WE are each measured alone." ""
    lappend lines "| corner | run | commit | simulations | CPU (s) |" "|---|---|---|---|---|"
    foreach run $runs {
        set figures [expr {[dict exists $run figures] ? [dict get $run figures] : {}}]
        lappend lines "| [dict get $run corner] | `[dict get $run command]` | [dict get $run commit] | [expr {[dict exists $figures runs] ? [dict get $figures runs] : "-"}] | [expr {[dict exists $figures cpu_s] ? [dict get $figures cpu_s] : "-"}] |"
    }
    lappend lines "" "| class | pin (latch output) | corner | setup (ps) | hold (ps) | setup high | setup low | hold high | hold low | open latch delay high / low (ps) |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach class $classes {
        foreach run $runs {
            set corner [dict get $run corner]
            if {![dict exists $run figures]} {
                lappend lines "| $class | [dict get $pins $class] | $corner | run failed: [string map {| /} [dict get $run failed]] | | | | | | |"
                continue
            }
            set figures [dict get $run figures]
            set cells {}
            foreach name [list setup_$class hold_$class setup_${class}_high setup_${class}_low hold_${class}_high hold_${class}_low] {
                lappend cells [format %.1f [dict get $figures ${name}_ps]]
            }
            lappend cells "[format %.1f [dict get $figures reference_${class}_high_ps]] / [format %.1f [dict get $figures reference_${class}_low_ps]]"
            lappend lines "| $class | [dict get $pins $class] | $corner | [join $cells { | }] |"
        }
    }
    return $lines
}

# the setup and hold of each class at each corner in a record that setup_hold::record wrote: a dict
# corner -> class -> {setup hold} in ps, and the runs' table as a dict corner -> {command commit};
# an error for a missing file, a failed run, a garbled row or a class or corner missing
proc setup_hold::read_record {path} {
    variable classes
    if {![file readable $path]} {
        error "setup_hold: no record $path (make setup-hold)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "Generated by `make setup-hold`*" [lindex $lines 0]]} {
        error "setup_hold: $path does not start as make setup-hold writes it"
    }
    set runs [dict create]
    set times [dict create]
    set table ""
    foreach line $lines {
        if {[string match "| corner | run | commit |*" $line]} {
            set table runs
            continue
        }
        if {[string match "| class | pin (latch output) | corner |*" $line]} {
            set table times
            continue
        }
        if {![string match "|*" $line]} {
            set table ""
            continue
        }
        if {$table eq "" || [string match "|---*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$table eq "runs"} {
            if {[llength $cells] != 5 || ![regexp {^`(.+)`$} [lindex $cells 1] -> command]} {
                error "setup_hold: $path: a garbled run row '$line'"
            }
            dict set runs [lindex $cells 0] [dict create command $command commit [lindex $cells 2]]
            continue
        }
        lassign $cells class pin corner setup hold
        if {[llength $cells] != 10 || $class ni $classes} {
            error "setup_hold: $path: a garbled row '$line'"
        }
        if {[string match "run failed*" $setup]} {
            error "setup_hold: $path: the $corner run failed ($setup)"
        }
        foreach value [list $setup $hold] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "setup_hold: $path: '$value' in the row of $class at $corner is no time"
            }
        }
        if {[dict exists $times $corner $class]} {
            error "setup_hold: $path: $class at $corner appears twice"
        }
        dict set times $corner $class [list $setup $hold]
    }
    if {![dict size $times]} {
        error "setup_hold: $path holds no results"
    }
    dict for {corner found} $times {
        foreach class $classes {
            if {![dict exists $found $class]} {
                error "setup_hold: $path has no $class at $corner"
            }
        }
        if {![dict exists $runs $corner]} {
            error "setup_hold: $path names no run for $corner"
        }
    }
    return [list $times $runs]
}
