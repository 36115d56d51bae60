# what the core's ngspice benches share (benches/macro.tcl, benches/sweep.tcl and the supply split of
# scripts/supply_split.tcl): the run folder's settings from signoff, a pin's waveform, the bitcells'
# initial conditions, the waveform table's control lines, the ngspice run with its log read for
# errors, and the figures a bench printed
source [file join [file dirname [file normalize [info script]]] netnames.tcl]
namespace eval deck {
    # a log line that names any of these fails the run
    variable problems {^.*(?:Error|ERROR|error:|Fatal|fatal error|Timestep too small|simulation\(s\) aborted|Unable to open|no such).*$}
}

# the values of the environment variables named, in their order; an error for one that is not set
# or empty (a bench runs through signoff, which sets them)
proc deck::need {args} {
    set values {}
    foreach name $args {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set (run through signoff)"
        }
        lappend values $::env($name)
    }
    return $values
}

# a pin's waveform from level INITIAL (0 or 1): CHANGES is a list of time and level, each change a
# ramp of RAMP seconds, and a change to the level the pin already has is left out; levels are
# scaled to VDD
proc deck::pwl {initial changes vdd ramp} {
    if {![string is double -strict $vdd] || ![string is double -strict $ramp] || $ramp <= 0} {
        error "deck: a waveform needs a supply and a ramp, not '$vdd' and '$ramp'"
    }
    if {$initial ni {0 1}} {
        error "deck: a level is 0 or 1, not '$initial'"
    }
    if {[llength $changes] % 2} {
        error "deck: the changes '$changes' are not pairs of time and level"
    }
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set free 0
    foreach {time value} $changes {
        if {![string is double -strict $time] || $value ni {0 1}} {
            error "deck: a change is a time and 0 or 1, not '$time $value'"
        }
        if {$value == $level} {
            continue
        }
        if {$time < $free} {
            error "deck: a change at $time comes before the ramp before it ends at $free"
        }
        lappend points [format %.4e $time] [expr {$level * $vdd}] [format %.4e [expr {$time + $ramp}]] [expr {$value * $vdd}]
        set level $value
        set free [expr {$time + $ramp}]
    }
    return "pwl([join $points { }])"
}

# initial conditions of every bitcell of the core under instance path CORE (xm.xcore): WORDS holds
# the word of each row from row 0, bit N in column N, and STYLES the storage-node style of each
# column (netnames::core_styles). A list of "v(node)=volts", q then qb of each cell, row by row
proc deck::storage_ics {styles core words vdd} {
    if {![string is double -strict $vdd]} {
        error "deck: the supply '$vdd' is not a number"
    }
    set columns [dict size $styles]
    if {!$columns} {
        error "deck: the core has no columns"
    }
    if {![llength $words]} {
        error "deck: no words for the core's rows"
    }
    set ics {}
    set row 0
    foreach word $words {
        if {![string is entier -strict $word] || $word < 0 || $word >= (1 << $columns)} {
            error "deck: row $row: '$word' is no word of $columns bits"
        }
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $styles $column]} {
                error "deck: no style for column $column of the core"
            }
            set style [dict get $styles $column]
            set bit [expr {($word >> $column) & 1}]
            lappend ics "v([netnames::storage $style $core.xcol$column $row q])=[expr {$bit * $vdd}]" \
                "v([netnames::storage $style $core.xcol$column $row qb])=[expr {(1 - $bit) * $vdd}]"
        }
        incr row
    }
    return $ics
}

# the control lines that write VECTORS to PATH as a table that waves::read takes (scripts/waves.tcl):
# one time column, the vectors' names as its header, seven digits
proc deck::wrdata {path vectors} {
    if {$path eq "" || ![llength $vectors]} {
        error "deck: a table needs a file and vectors, not '$path' and '$vectors'"
    }
    return [list "set wr_singlescale" "set wr_vecnames" "option numdgt=7" "wrdata $path [join $vectors]"]
}

# the figures that a bench printed, its "name = value" lines with a one-word value, as a dict; the
# other lines are left out, and a name printed twice is an error naming WHO
proc deck::printed {text who} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$who: $name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

# CPU seconds of the simulator from the output of bash's times in PATH: its second line holds the
# children's user and system times
proc deck::cpu_seconds {path} {
    if {[catch {open $path} channel]} {
        error "can't read $path"
    }
    set times [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $times 1] -> um us sm ss]} {
        error "can't read the simulator's CPU time from '[lindex $times 1]'"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# ngspice in batch mode on DECK (a file name in DIR), run in DIR with its output in the deck's .log
# beside it and the CPU time in CPU; a dict log (the log's text) and cpu_s. An error when ngspice
# exits non-zero, leaves no log or prints a line that names a problem
proc deck::run {dir deck {cpu cpu.txt}} {
    variable problems
    set log [file join $dir [file rootname $deck].log]
    file delete -force $log [file join $dir $cpu]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec bash -c "ngspice -b '$deck' > '[file tail $log]' 2>&1; code=\$?; times > '$cpu'; exit \$code" 2>@1} message]
    } finally {
        cd $here
    }
    if {[catch {open $log} channel]} {
        error "ngspice failed: it left no log $log ($message)"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line $problems $text]
    if {$status || [llength $found]} {
        error "ngspice failed ([join [lrange $found 0 3] {; }]) $message; see $log"
    }
    return [dict create log $text cpu_s [deck::cpu_seconds [file join $dir $cpu]]]
}

# ngspice kept open on DECK (a file name in DIR) in pipe mode, for many analyses of one expanded
# netlist: the kit's subcircuits take most of a small bench's time to expand. A dict channel, dir and
# cpu; an error when the deck does not load
proc deck::session_open {dir deck {cpu cpu.txt}} {
    file delete -force [file join $dir $cpu]
    set here [pwd]
    cd $dir
    try {
        set channel [open |[list bash -c "ngspice -p '$deck' 2>&1; times > '$cpu'"] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel dir $dir cpu $cpu]
    deck::session_send $session {}
    return $session
}

# COMMANDS (a list of control lines) sent to a session; the output they printed. An error when
# ngspice stops before it has done them or prints a line that names a problem
proc deck::session_send {session commands} {
    variable problems
    set channel [dict get $session channel]
    set mark "@@deck-session-[clock microseconds]"
    if {[catch {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $mark"
    } message]} {
        error "ngspice failed: it stopped before '[lindex $commands 0]' ($message)"
    }
    set text {}
    while 1 {
        if {[gets $channel line] < 0} {
            catch {close $channel}
            error "ngspice failed: it stopped during '[join $commands {; }]' ([lrange [split [string trim $text] \n] end-3 end])"
        }
        if {[string trim $line] eq $mark} {
            break
        }
        append text $line \n
    }
    set found [regexp -all -inline -line $problems $text]
    if {[llength $found]} {
        error "ngspice failed ([join [lrange $found 0 3] {; }]) on '[join $commands {; }]'"
    }
    return $text
}

# the session ended; the CPU seconds of its simulator
proc deck::session_close {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    return [deck::cpu_seconds [file join [dict get $session dir] [dict get $session cpu]]]
}
