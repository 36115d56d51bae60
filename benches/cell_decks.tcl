# tclsh benches/cell_decks.tcl types out cell_snm.sp, cell_write.sp and cell_iread.sp
set cells 16
set here [file dirname [file normalize [info script]]]

proc deck {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc nested {function names} {
    set text [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set text "$function\($text,$name\)"
    }
    return $text
}

# title, supply and the wordline through the row driver's kit buffer
proc opening {title} {
    return [list $title "* typed out by benches/cell_decks.tcl" "vdd vdd 0 {vdd}" "" \
        "* wordline through the row driver's kit buffer" "vwl wlsrc 0 {vdd}" \
        "xwl wlsrc 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2" ""]
}

# read butterflies
set lines [opening "bitcell read butterflies, 16 cells, bitlines held at vdd, wordline on"]
lappend lines "* each cell on its own bitline pair, held at vdd through 100 ohm"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines "rbl$i vdd bl$i 100" "rblb$i vdd blb$i 100" "x$i bl$i blb$i wl vdd 0 bitcell"
}
lappend lines "" \
    "* one storage node is held by the sweep through 1 milliohm while the other is free; the" \
    "* 1e12 ohm side is open. This opens the loop at the forced node only, so each half-cell" \
    "* keeps its own devices and its own mismatch draw." \
    "vfq fq 0 0" "vfqb fqb 0 0"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines "rfq$i fq x$i.q 1m" "rfqb$i fqb x$i.qb 1e12"
}
set qb_columns {}
set q_columns {}
for {set i 0} {$i < $cells} {incr i} {
    lappend qb_columns "v(x$i.qb)"
    lappend q_columns "v(x$i.q)"
}
lappend lines "" ".csparam vdd_cs={vdd}" ".control" "set wr_singlescale" "set wr_vecnames" \
    "dc vfq 0 \$&vdd_cs 5m" "wrdata butterfly_q.dat $qb_columns"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines "alter rfq$i 1e12" "alter rfqb$i 1m"
}
lappend lines "dc vfqb 0 \$&vdd_cs 5m" "wrdata butterfly_qb.dat $q_columns" ".endc" ".end"
deck cell_snm.sp $lines

# write margin
set lines [opening "bitcell write margin, 16 cells storing 1, bitline ramped down with the wordline on"]
lappend lines "* bl falls from vdd to 0 in 1 us, slow against the cell, so the flip is quasi-static" \
    "vbl blsrc 0 pwl(0 {vdd} 2n {vdd} 1002n 0)" "" \
    "* each cell on its own bitline pair, driven through 100 ohm"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines "rbl$i blsrc bl$i 100" "rblb$i vdd blb$i 100" "x$i bl$i blb$i wl vdd 0 bitcell"
}
set states {}
set flips {}
for {set i 0} {$i < $cells} {incr i} {
    lappend states "v(x$i.q)={vdd} v(x$i.qb)=0"
    lappend flips flip$i
}
lappend lines "" ".ic [join $states]" ".tran 5n 1004n" "" "* flip: bl where q crosses qb"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines ".meas tran flip$i find v(bl$i) when v(x$i.q)=v(x$i.qb)"
}
lappend lines ".meas tran write_margin_mv param='1000*[nested min $flips]'" \
    ".meas tran write_margin_mean_mv param='1000*([join $flips +])/$cells'" ""
set columns {}
for {set i 0} {$i < $cells} {incr i} {
    lappend columns "v(bl$i)" "v(x$i.q)" "v(x$i.qb)"
}
lappend lines "* the sweep itself, for the datasheet's plot" ".control" "set num_threads=1" "run" \
    "set wr_singlescale" "set wr_vecnames" "wrdata write_sweep.dat $columns" "quit" ".endc" ".end"
deck cell_write.sp $lines

# read current
set lines [opening "bitcell read current, 16 cells storing 0, bitlines at vdd, wordline on"]
lappend lines "* bl of each cell from its own source through 100 ohm; the source senses the cell current"
for {set i 0} {$i < $cells} {incr i} {
    lappend lines "vbl$i blsrc$i 0 {vdd}" "rbl$i blsrc$i bl$i 100" "rblb$i vdd blb$i 100" \
        "x$i bl$i blb$i wl vdd 0 bitcell"
}
set states {}
set currents {}
for {set i 0} {$i < $cells} {incr i} {
    lappend states "v(x$i.q)=0 v(x$i.qb)={vdd}"
    lappend currents cell$i
}
lappend lines "" ".ic [join $states]" ".tran 10p 2n" ""
for {set i 0} {$i < $cells} {incr i} {
    lappend lines ".meas tran cell$i avg i(vbl$i) from=1n to=2n"
}
lappend lines "* source currents are negative: the least cell current is the largest value" \
    ".meas tran iread_min_ua param='-1e6*[nested max $currents]'" \
    ".meas tran iread_ua param='-1e6*([join $currents +])/$cells'" ".end"
deck cell_iread.sp $lines
