# tclsh benches/column_deck.tcl types out benches/column.sp
set here [file dirname [file normalize [info script]]]

set rows 16
set period 8.0      ;# ns, 125 MHz; the access phase is the first half
set start 1.0       ;# first cycle
set edge 0.05       ;# source edges, before the kit buffers
set t_open 0.30     ;# wordline, and WDEN in a write, after the cycle starts
set t_sense 0.26    ;# SAE and ISO after the wordline opens
set t_close -0.035  ;# wordline off before SAE, at the sources: as in the core, where the tap closes
                    ;# the wordline and SAE and ISO follow two inverters later; through the kit
                    ;# buffers here the wordline's 50% fall comes 8 to 10 ps before SAE's 50% rise
                    ;# at fs_hot and 42 to 50 ps after it at ss_cold (wl_off_after_sae_ps)
set t_end 4.0       ;# access over: wordline of a write off
set t_off 4.1       ;# WDEN, SAE and ISO off
set t_pre 4.3       ;# PRE_B low: precharge
set t_data -1.0     ;# write data set up during the precharge before
set t_strobe 0.60   ;# each read decided on SO - SOB this long after SAE's 50% rise; at the
                    ;# budget below the slowest reads at ss_cold and fs_hot are not yet half
                    ;# the supply apart (sep_budget_min_mv)
set t_budget 0.30   ;# the architecture's budget for SAE to SO/SOB resolved at ss: printed, no row

# A strobe: SAE copied without load and delayed by a matched lossless line onto node, strobe ns
proc strobe_lines {node strobe} {
    set ps [format %g [expr {$strobe * 1000}]]
    return [list "* SAE copied without load and delayed $ps ps by a matched lossless line onto $node" \
        "e$node ${node}_c 0 sae 0 2" "r$node ${node}_c ${node}_t 1k" \
        "t$node ${node}_t 0 $node 0 z0=1k td=${ps}p" "r${node}_end $node 0 1k"]
}

# SO - SOB when node (a strobe) rises through half supply in the cycle from t ns, as name$n,
# signed by the data the row holds: a 1 leaves BL high and so SO high
proc sep_lines {node name n t data} {
    set lines [list ".meas tran ${name}d$n find par('v(so)-v(sob)') when v($node)={vdd/2} rise=1 td=[format %.3fn $t]"]
    if {$data} {
        lappend lines ".meas tran $name$n param='${name}d$n'"
    } else {
        lappend lines ".meas tran $name$n param='-${name}d$n'"
    }
    return $lines
}

# One read, number n: at the strobe on sae_d SO - SOB must exceed half the supply in the
# direction of the data; a pair not yet apart is a wrong bit too
proc read_lines {n t data} {
    set lines [sep_lines sae_d sep $n $t $data]
    lappend lines ".meas tran e$n param='sep$n > vdd/2 ? 0 : 1'"
    return $lines
}

# tests/column_deck.test takes the procedures above alone
if {[info exists ::column_deck_procs]} {
    return
}

# Every cell is written as 0 and as 1 and read back as both. The cells start in the inverse
# checkerboard; the first pass writes the checkerboard, the second its inverse. Each write is
# followed by a read of the row below (row 2 after row 0), which holds the opposite data, and
# each pass ends with a read of row 15.
proc checker {row} {
    return [expr {$row % 2}]
}
set ops {}
for {set row 0} {$row < $rows} {incr row} {
    set state($row) [expr {1 - [checker $row]}]
}
foreach pass {0 1} {
    for {set row 0} {$row < $rows} {incr row} {
        set data [expr {[checker $row] ^ $pass}]
        lappend ops [list W $row $data]
        set state($row) $data
        set other [expr {$row == 0 ? 2 : $row - 1}]
        lappend ops [list R $other $state($other)]
    }
    lappend ops [list R 15 $state(15)]
}

proc ns {t} {
    return [format %.3fn $t]
}

# a piecewise-linear source from a list of high intervals, in lines of a few points
proc pwl {name node intervals} {
    global edge
    set points [list 0 0]
    foreach {t1 t2} $intervals {
        lappend points [ns $t1] 0 [ns [expr {$t1 + $edge}]] {{vdd}} [ns $t2] {{vdd}} [ns [expr {$t2 + $edge}]] 0
    }
    set lines [list "$name $node 0 pwl([join [lrange $points 0 7]]"]
    for {set i 8} {$i < [llength $points]} {incr i 8} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 7}]]]"
    }
    lset lines end "[lindex $lines end])"
    return $lines
}

set pre {}
set wden {}
set sae {}
set iso {}
set d_edges {}
for {set row 0} {$row < $rows} {incr row} {
    set wl($row) {}
}
set n 0
set value 0
foreach op $ops {
    lassign $op kind row data
    set t [expr {$start + $n * $period}]
    lappend pre [expr {$t + $edge}] [expr {$t + $t_pre}]
    set t_wl [expr {$t + $t_open}]
    if {$kind eq "W"} {
        lappend wl($row) $t_wl [expr {$t + $t_end}]
        lappend wden $t_wl [expr {$t + $t_off}]
        lappend iso $t_wl [expr {$t + $t_off}]
        if {$data != $value} {
            lappend d_edges [expr {$t + $t_data}]
            set value $data
        }
    } else {
        set t_sae [expr {$t_wl + $t_sense}]
        lappend wl($row) $t_wl [expr {$t_sae + $t_close}]
        lappend sae $t_sae [expr {$t + $t_off}]
        lappend iso $t_sae [expr {$t + $t_off}]
        lappend reads [list $n $row $data]
    }
    incr n
}
set stop [expr {$start + $n * $period}]

# D toggles at each change of the write data, starting low
set d $d_edges
if {[llength $d] % 2} {
    lappend d $stop
}

set lines [list \
    "critical column, drawn and extracted, alone at 125 MHz: every cell written and read as 0 and as 1" \
    "* typed out by benches/column_deck.tcl" \
    "vdd vdd 0 {vdd}" "" \
    "* controls from kit buffers: cycles of [format %g $period] ns from [format %g $start] ns, access in the first half; a read" \
    "* opens the wordline, fires SAE and ISO [expr {round($t_sense * 1000)}] ps after it and closes it [expr {round(-$t_close * 1000)}] ps before SAE, a write holds the" \
    "* wordline and WDEN for the access phase"]
foreach {name node intervals} [list vpre pre_b_src $pre vwden wden_src $wden vsae sae_src $sae \
        viso iso_src $iso vd d_src $d] {
    lappend lines {*}[pwl $name $node $intervals]
}
for {set row 0} {$row < $rows} {incr row} {
    lappend lines {*}[pwl vwl$row wl${row}_src $wl($row)]
}
foreach net [list pre_b wden sae iso d] {
    lappend lines "xb$net ${net}_src 0 0 vdd vdd $net sky130_fd_sc_hd__buf_2"
}
for {set row 0} {$row < $rows} {incr row} {
    lappend lines "xbwl$row wl${row}_src 0 0 vdd vdd wl$row sky130_fd_sc_hd__buf_2"
}

set wls {}
for {set row 0} {$row < $rows} {incr row} {
    lappend wls wl$row
}
lappend lines "" "* the column alone; SO and SOB loaded by the output latch's input gates, about 1.5 um of" \
    "* 0.15 um gate each, 3 fF by hand estimate" \
    "xc $wls" "+ pre_b sae iso wden d so sob vdd 0 column" \
    "cso so 0 3f" "csob sob 0 3f" "" \
    "* the read's strobe, and one at the architecture's budget for SAE to SO/SOB resolved at ss" \
    {*}[strobe_lines sae_d $t_strobe] {*}[strobe_lines sae_b $t_budget] ""

# the inverse checkerboard to start from
set ic {}
for {set row 0} {$row < $rows} {incr row} {
    set q [expr {1 - [checker $row]}]
    lappend ic "v(xc.x$row.q)=[expr {$q ? "{vdd}" : 0}]" "v(xc.x$row.qb)=[expr {$q ? 0 : "{vdd}"}]"
}
for {set i 0} {$i < [llength $ic]} {incr i 4} {
    lappend lines ".ic [join [lrange $ic $i [expr {$i + 3}]]]"
}
lappend lines "" ".option reltol=1e-4" \
    ".save v(so) v(sob) v(sae) v(sae_d) v(sae_b) v(iso) v(wden) v(pre_b) v(d) v(xc.bl) v(xc.blb) v(xc.x15.q) v(xc.x15.qb) [join [lmap w $wls {format v(%s) $w}]]" \
    ".tran 50p [ns $stop]" ""

# each read: SO - SOB at the strobe against the data, the same at the budget, and the bitline
# split at SAE
lappend lines "* reads: SO - SOB [expr {round($t_strobe * 1000)}] ps after SAE's 50% rise against the data the row holds, the same" \
    "* [expr {round($t_budget * 1000)}] ps after it (bud, no row), and the bitline split when SAE crosses half supply"
set errors {}
set splits {}
set seps {}
set buds {}
foreach read $reads {
    lassign $read n row data
    set t [expr {$start + $n * $period}]
    lappend lines {*}[read_lines $n $t $data] {*}[sep_lines sae_b bud $n $t $data]
    lappend lines ".meas tran bl$n find v(xc.bl) when v(sae)={vdd/2} rise=1 td=[ns $t]" \
        ".meas tran blb$n find v(xc.blb) when v(sae)={vdd/2} rise=1 td=[ns $t]" \
        ".meas tran dv$n param='abs(bl$n-blb$n)'"
    lappend errors e$n
    lappend splits dv$n
    lappend seps sep$n
    lappend buds bud$n
}

proc nested {function names} {
    set text [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set text "$function\($text,$name\)"
    }
    return $text
}

# sums and extremes in pieces of eight, so that no line grows too long
proc fold {lines_var prefix function names} {
    upvar $lines_var lines
    set parts {}
    for {set i 0} {$i < [llength $names]} {incr i 8} {
        set part $prefix[llength $parts]
        set chunk [lrange $names $i [expr {$i + 7}]]
        if {$function eq "+"} {
            lappend lines ".meas tran $part param='[join $chunk +]'"
        } else {
            lappend lines ".meas tran $part param='[nested $function $chunk]'"
        }
        lappend parts $part
    }
    return $parts
}

lappend lines "" "* wrong bits over all reads; the least and largest split at SAE"
set parts [fold lines err_ + $errors]
lappend lines ".meas tran errors param='[join $parts +]'"
set parts [fold lines dvmin_ min $splits]
lappend lines ".meas tran dv_sae_min_mv param='[nested min $parts]*1e3'"
set parts [fold lines dvmax_ max $splits]
lappend lines ".meas tran dv_sae_max_mv param='[nested max $parts]*1e3'"
lappend lines "" "* the least SO - SOB at the strobe in the direction of the data, over all reads"
set parts [fold lines sepmin_ min $seps]
lappend lines ".meas tran sep_min_mv param='[nested min $parts]*1e3'"
lappend lines "* and at the budget, [expr {round($t_budget * 1000)}] ps after SAE: no row"
set parts [fold lines budmin_ min $buds]
lappend lines ".meas tran sep_budget_min_mv param='[nested min $parts]*1e3'"

# the last read of row 15: SAE after the wordline's 50% rise, wordline off after SAE
set last [lindex $reads end 0]
set t [expr {$start + $last * $period}]
lappend lines "" "* last read of row 15: SAE after the wordline's rise, the wordline's fall after SAE (50% points)" \
    ".meas tran t_wl_on when v(wl15)={vdd/2} rise=1 td=[ns $t]" \
    ".meas tran t_sae_on when v(sae)={vdd/2} rise=1 td=[ns $t]" \
    ".meas tran t_wl_off when v(wl15)={vdd/2} fall=1 td=[ns $t]" \
    ".meas tran sae_after_wl_ps param='(t_sae_on-t_wl_on)*1e12'" \
    ".meas tran wl_off_after_sae_ps param='(t_wl_off-t_sae_on)*1e12'" \
    ".end"

set channel [open [file join $here column.sp] w]
puts $channel [join $lines \n]
close $channel
