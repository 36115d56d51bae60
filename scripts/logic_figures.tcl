# the figures of the controller's Icarus benches (benches/logic.tcl): "name = number" lines of a
# bench's output
namespace eval logic {}

# a dict of each name in NAMES to its value in TEXT, a whole non-negative number on a line of its
# own as "name = number"; an error for a name missing, printed twice or with a value that is no
# whole number
proc logic::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "logic: $name is printed twice"
        }
        if {![regexp {^\d+$} $value]} {
            error "logic: $name is '$value', not a count"
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "logic: no $name in the output"
        }
    }
    return $found
}

# the lines of TEXT that are no figure, for the run's log
proc logic::other_lines {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^\s*\w+\s*=\s*\S} $line]} {
            lappend lines $line
        }
    }
    return $lines
}
