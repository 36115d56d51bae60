# names of the core's bitcell storage nodes in the netlist a run simulates: the column's schematic
# instantiates bitcells (xcol3.x7.q), while its extraction is flat and keeps the drawn labels (xcol3.x7_q)
namespace eval netnames {}

# "hierarchical" or "flat", from the .subckt column in NETLIST; an error when there is no column, or
# when it neither instantiates bitcells nor carries the labelled storage nodes
proc netnames::column_style {netlist} {
    if {[catch {open $netlist} channel]} {
        error "netnames: can't read $netlist"
    }
    set text [read $channel]
    close $channel
    # join continuation lines, then cut out the column's body
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase {\n\.subckt\s+column\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
        error "netnames: no .subckt column in $netlist"
    }
    set hierarchical [regexp -nocase -line {^x0\s.*\sbitcell\s*$} $body]
    set flat [regexp -nocase {(^|[\s=])x0_q(\s|$)} $body]
    if {$hierarchical && !$flat} {
        return hierarchical
    }
    if {$flat && !$hierarchical} {
        return flat
    }
    error "netnames: the column in $netlist is neither a level of bitcells nor a flat extraction with x0_q"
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
