# the corners of the specification's limits file (signoff/sram.limits.toml), for the scripts that run
# a bench at each of them (scripts/fit.tcl, scripts/calsweep.tcl)
namespace eval limits {
    # the kit's processes
    variable processes {tt ss ff sf fs}
}

# the [[corner]] tables of a limits file: a list of dicts with the keys each table gives (name,
# process, vdd and temp at least), in the file's order. name and process are strings, vdd and temp
# numbers; an error for a missing file, a line that is no key and value, a corner without one of
# the four, an unknown process or no corner at all
proc limits::corners {path} {
    variable processes
    if {![file readable $path]} {
        error "limits: no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners {}
    set starts {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[corner\]\]"}]
            if {$inside} {
                lappend corners [dict create]
                lappend starts $number
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: $path line $number: can't read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {$key in {name process}} {
            error "limits: $path line $number: $key is not a string in '$line'"
        }
        if {$key in {vdd temp} && ![string is double -strict $value]} {
            error "limits: $path line $number: $key is not a number in '$line'"
        }
        set current [lindex $corners end]
        dict set current $key $value
        lset corners end $current
    }
    if {![llength $corners]} {
        error "limits: $path has no corners"
    }
    foreach corner $corners start $starts {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "limits: $path: the corner at line $start has no $key"
            }
        }
        if {[dict get $corner process] ni $processes} {
            error "limits: $path: corner [dict get $corner name]: unknown process [dict get $corner process]"
        }
    }
    return $corners
}
