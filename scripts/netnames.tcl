# names of the core's bitcell storage nodes in the netlist a run simulates: the column's schematic
# instantiates bitcells (xcol3.x7.q), while its extraction is flat and keeps the drawn labels (xcol3.x7_q)
namespace eval netnames {}

# the text of a SPICE file with its continuation lines joined; an error for a missing file
proc netnames::joined {path} {
    if {[catch {open $path} channel]} {
        error "netnames: can't read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    return $text
}

# "hierarchical" or "flat", from the .subckt SUBCKT (a column) in NETLIST; an error when there is no
# such subcircuit, or when it neither instantiates bitcells nor carries the labelled storage nodes
proc netnames::column_style {netlist {subckt column}} {
    set text [netnames::joined $netlist]
    # the lines from the column's .subckt to its first .ends
    set body {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string equal -nocase $name $subckt]} {
                set inside 1
                set found 1
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            break
        } else {
            lappend body $line
        }
    }
    if {!$found} {
        error "netnames: no .subckt $subckt in $netlist"
    }
    set body [join $body \n]
    set hierarchical [regexp -nocase -line {^x0\s.*\sbitcell\s*$} $body]
    set flat [regexp -nocase {(^|[\s=])x0_q(\s|$)} $body]
    if {$hierarchical && !$flat} {
        return hierarchical
    }
    if {$flat && !$hierarchical} {
        return flat
    }
    error "netnames: the $subckt in $netlist is neither a level of bitcells nor a flat extraction with x0_q"
}

# the storage node SIDE (q or qb) of ROW under the column instance path COLUMN (xm.xcore.xcol3)
proc netnames::storage {style column row side} {
    if {$side ni {q qb}} {
        error "netnames: side is q or qb, not '$side'"
    }
    switch -- $style {
        hierarchical {return "$column.x$row.$side"}
        flat {return "$column.x${row}_$side"}
        default {error "netnames: unknown style '$style'"}
    }
}

# a storage node's name read back: {style column row side} for NODE as netnames::storage spells it
# under a column instance xcolN (xm.xcore.xcol3.x7.q is hierarchical xm.xcore.xcol3 7 q), or {} for
# a node that is no bitcell's storage node
proc netnames::parse_storage {node} {
    if {![regexp -nocase {^(.*\mxcol[0-9]+)\.x([0-9]+)([._])(qb?)$} $node -> column row mark side]} {
        return {}
    }
    return [list [expr {$mark eq "." ? "hierarchical" : "flat"}] $column $row $side]
}

# the column subcircuit of each column instance of the core: a dict of column number to subcircuit,
# from the xcolN lines of CORE (spice/sram_core.spice); an error for a missing file or no columns
proc netnames::core_columns {core} {
    set text [netnames::joined $core]
    set columns [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^xcol([0-9]+)\s.*\s(\S+)\s*$} $line -> number subckt]} {
            dict set columns $number [string tolower $subckt]
        }
    }
    if {![dict size $columns]} {
        error "netnames: no column instances xcolN in $core"
    }
    return $columns
}

# the storage-node style of each column of the core: a dict of column number to style
proc netnames::core_styles {netlist core} {
    set styles [dict create]
    set known [dict create]
    dict for {number subckt} [netnames::core_columns $core] {
        if {![dict exists $known $subckt]} {
            dict set known $subckt [netnames::column_style $netlist $subckt]
        }
        dict set styles $number [dict get $known $subckt]
    }
    return $styles
}
