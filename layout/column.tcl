# from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl
# writes build/column/*.mag and build/column/column.gds

# bitcell (cells/bitcell.sch)
set pg_w 0.42   ;# pass gate, long: read current from the sizing rule
set pg_l 1.52
set pd_w 0.82   ;# pull-down: cell ratio for the read SNM
set pd_l 0.15
set pu_w 0.42   ;# pull-up, long: weak against the pass gate for the write margin
set pu_l 1.49

# precharge (cells/precharge.sch)
set pre_w 1.0
set pre_l 0.15
set eq_w 0.5
set eq_l 0.15

# write driver (cells/write_driver.sch)
set wd_w 2.0    ;# each device of the two pull-down stacks
set wd_l 0.15
set wdi_pw 0.84 ;# data inverter
set wdi_nw 0.42
set wdi_l 0.15

# sense amplifier (cells/sense_amp.sch); latch pairs in two rows of a cross quad,
# each device split in four fingers, two in each row
set iso_w 1.0
set iso_l 0.15
set lp_w 2.0
set lp_l 0.30
set ln_w 4.0
set ln_l 0.30
set tail_w 2.0  ;# four fingers at the ends of the n latch rows
set tail_l 0.15

set rows 16

# rules used for placing (um)
set ct 0.17         ;# licon, mcon
set hc [expr {$ct / 2}]
set ct_gate 0.055   ;# diffusion contact to gate
set ct_diff 0.06    ;# diffusion around a contact, one direction
set poly_end 0.13
set poly_diff 0.075
set pc_ndiff 0.19
set pc_pdiff 0.235
set nw_n 0.34       ;# nwell to n diffusion
set nw_p 0.18       ;# nwell around p diffusion or n tap
set via_h 0.13      ;# half a via1 with its metal 1 overlap

set out build/column
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag] {file delete $old}
cd $out
# the kit's libraries on the default search path hold cells named sense_amp and write_driver
path search .

drc off
snap internal

proc um {v} {
    return [format %.3fum $v]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a contact cut (or via) of half-size half centred on x y
proc cut {layer x y {half 0.085}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lab {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# a port: metal painted in the top cell under its label
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc new_cell {name} {
    load $name -silent
    box values 0 0 0 0
}

proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# ---------------------------------------------------------------- bitcell
# Pull-down and pass gate share an n strip at each side, the pull-ups stand in the nwell between.
# Each shape of the left half (the Q side) goes in again turned by 180 degrees about the centre
# for the QB side. Contacts on the top and bottom edges are shared with the mirrored neighbour.

proc sym {layer x1 y1 x2 y2} {
    global bit_w bit_h
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$bit_w - $x2}] [expr {$bit_h - $y2}] [expr {$bit_w - $x1}] [expr {$bit_h - $y1}]
}

proc sym_cut {layer x y {half 0.085}} {
    sym $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# heights: pull-down over the rail contact, storage contact, pass gate, bitline contact
set y_pd0 [expr {$hc + $ct_gate}]
set y_pd1 [expr {$y_pd0 + $pd_l}]
set y_q [expr {$y_pd1 + $ct_gate + $hc}]
set y_step [expr {$y_q + $hc + 0.04}]
set y_pg0 [expr {$y_step + $poly_diff}]
set y_pg1 [expr {$y_pg0 + $pg_l}]
set bit_h [expr {$y_pg1 + $ct_gate + $hc}]
set y_pu1 [expr {$bit_h - $hc - $ct_gate}]
set y_pu0 [expr {$y_pu1 - $pu_l}]
set y_qp [expr {$y_pu0 - $ct_gate - $hc}]
set y_wl [expr {$bit_h / 2}]
set y_pc [expr {$bit_h - 0.25}]

# widths: wordline contact, n strip, n-p gap with the gate jog, p strip, gate contacts between p strips
set x_n0 0.55
set x_n1 [expr {$x_n0 + $pd_w}]
set x_g1 [expr {$x_n0 + $pg_w}]
set x_j0 [expr {$x_n1 + $poly_diff}]
set x_p0 [expr {$x_n1 + $nw_n + $nw_p}]
set x_p1 [expr {$x_p0 + $pu_w}]
set x_pc [expr {$x_p1 + $pc_pdiff + $hc}]
set bit_w [expr {$x_pc + $hc + $pc_pdiff + $x_p1}]
set x_wlc [expr {$x_n0 - $pc_ndiff - $hc}]
set x_bl [expr {$x_n0 + $pg_w / 2}]
set x_pm [expr {($x_p0 + $x_p1) / 2}]
set x_qn [expr {$x_n1 - $ct_diff - $hc}]

# metal 2 lines through the column: VSS at both edges, BL, VDD in the middle, BLB
set x_vss 0.20
set x_vdd [expr {$bit_w / 2}]
set x_blb [expr {$bit_w - $x_bl}]
set x_vssr [expr {$bit_w - $x_vss}]

proc draw_bitcell {} {
    global bit_w bit_h hc poly_end poly_diff pc_ndiff nw_p via_h
    global y_pd0 y_pd1 y_q y_step y_pg0 y_pg1 y_pu0 y_pu1 y_qp y_wl y_pc
    global x_n0 x_n1 x_g1 x_j0 x_p0 x_p1 x_pc x_wlc x_bl x_pm x_qn x_vss x_vdd x_blb x_vssr
    set W $bit_w
    set H $bit_h
    new_cell bitcell

    # n strip: pull-down below, pass gate above
    sym ndiff $x_n0 -0.145 $x_n1 $y_step
    sym ndiff $x_n0 $y_step $x_g1 [expr {$H + 0.145}]
    sym poly [expr {$x_n0 - $poly_end}] $y_pd0 [expr {$x_j0 + 0.15}] $y_pd1
    sym poly [expr {$x_n0 - $poly_end}] $y_pg0 [expr {$x_g1 + $poly_end}] $y_pg1

    # wordline contact beside the pass gate
    sym poly [expr {$x_wlc - $hc - 0.08}] [expr {$y_wl - 0.135}] [expr {$x_n0 - $pc_ndiff + 0.08}] [expr {$y_wl + 0.135}]
    sym_cut pc $x_wlc $y_wl
    sym li [expr {$x_wlc - $hc}] [expr {$y_wl - $hc - 0.08}] [expr {$x_wlc + $hc}] [expr {$y_wl + $hc + 0.08}]
    sym_cut mcon $x_wlc $y_wl

    # p strip: pull-up, its gate joined to the pull-down's by a jog in the n-p gap
    sym pdiff $x_p0 [expr {$y_qp - $hc - 0.06}] $x_p1 [expr {$H + 0.145}]
    sym poly $x_j0 $y_pd0 [expr {$x_j0 + 0.15}] $y_pu0
    sym poly $x_j0 $y_pu0 [expr {$x_p1 + $poly_end}] $y_pu1

    # gate contact between the p strips, reached by the other storage node
    sym poly $x_p1 [expr {$y_pc - 0.135}] [expr {$x_pc - $hc}] $y_pu1
    sym poly [expr {$x_pc - $hc - 0.08}] [expr {$y_pc - 0.135}] [expr {$x_pc + $hc + 0.08}] [expr {$y_pc + 0.135}]
    sym_cut pc $x_pc $y_pc

    # diffusion contacts: rail, storage node, bitline; pull-up drain and supply
    sym_cut ndc $x_bl 0
    sym_cut ndc $x_qn $y_q
    sym_cut ndc $x_bl $H
    sym_cut pdc $x_pm $y_qp
    sym_cut pdc $x_pm $H

    # storage node in local interconnect: n drain, p drain, the far inverter's gate
    sym li [expr {$x_qn - $hc - 0.08}] [expr {$y_q - $hc}] [expr {$x_pm + $hc}] [expr {$y_qp + $hc}]
    sym li [expr {$x_pm - $hc}] [expr {$H - $y_pc - $hc}] [expr {$W - $x_pc + $hc + 0.08}] [expr {$y_qp + $hc}]

    # edge contacts up to metal 1
    foreach {x y} [list $x_bl 0 $x_bl $H $x_pm $H] {
        sym li [expr {$x - $hc}] [expr {$y - 0.165}] [expr {$x + $hc}] [expr {$y + 0.165}]
        sym_cut mcon $x $y
    }

    # metal 1: wordline across, stubs from the edge contacts to the metal 2 lines
    rect m1 0 [expr {$y_wl - 0.115}] $W [expr {$y_wl + 0.115}]
    sym m1 [expr {$x_vss - $via_h - 0.03}] -0.145 [expr {$x_bl + 0.115}] 0.145
    sym m1 [expr {$x_bl - $via_h - 0.03}] [expr {$H - 0.145}] [expr {$x_bl + $via_h + 0.03}] [expr {$H + 0.145}]
    sym m1 [expr {$x_pm - 0.115}] [expr {$H - 0.145}] [expr {$x_vdd + $via_h + 0.03}] [expr {$H + 0.145}]
    sym_cut v1 $x_vss 0 $via_h
    sym_cut v1 $x_bl $H $via_h
    sym_cut v1 $x_vdd $H $via_h
    foreach x [list $x_vss $x_bl $x_vdd] {
        sym m2 [expr {$x - $via_h}] -0.16 [expr {$x + $via_h}] [expr {$H + 0.16}]
    }

    rect nwell [expr {$x_p0 - $nw_p}] [expr {-0.145 - $nw_p}] [expr {$W - $x_p0 + $nw_p}] [expr {$H + 0.145 + $nw_p}]

    lab BL m2 $x_bl $y_wl
    lab BLB m2 $x_blb $y_wl
    lab VDD m2 $x_vdd $y_wl
    lab VSS m2 $x_vss $y_wl
    lab VSS m2 $x_vssr $y_wl
    lab WL m1 [expr {$W / 2}] $y_wl
    lab Q li [expr {($x_n1 + $x_p0) / 2}] $y_q
    lab QB li [expr {$W - ($x_n1 + $x_p0) / 2}] [expr {$H - $y_q}]
    save bitcell
}

# ---------------------------------------------------------------- well and substrate ties
# A strap between two cell edges of the kind at a cell's bottom (VSS, VDD, BLB contacts).
# The left p tap and the n tap reach the cells' rail contacts in local interconnect.

# taps keep their implant 0.38 um from the cells': Magic bridges closer implants of one kind,
# and the other kind then cuts the bridge into slivers narrower than the 0.38 um rule
set y_tap0 [expr {0.145 + 0.125 + 0.38 + 0.125}]
set tap_h [expr {2 * $y_tap0 + 0.41}]

proc tap_row {type ctype x1 x2} {
    global y_tap0 tap_h hc
    rect $type $x1 $y_tap0 $x2 [expr {$tap_h - $y_tap0}]
    set y [expr {$tap_h / 2}]
    set n [expr {int(($x2 - $x1 - 0.24 + 0.17) / 0.34)}]
    set x [expr {($x1 + $x2) / 2 - ($n - 1) * 0.17}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        cut $ctype $x $y
        lappend xs $x
        set x [expr {$x + 0.34}]
    }
    rect li [expr {[lindex $xs 0] - $hc - 0.08}] [expr {$y - $hc}] [expr {[lindex $xs end] + $hc + 0.08}] [expr {$y + $hc}]
    return $xs
}

proc draw_tap {} {
    global bit_w tap_h x_p0 x_pm x_bl x_vss x_vdd x_vssr nw_p hc via_h
    set W $bit_w
    new_cell tap
    rect nwell [expr {$x_p0 - $nw_p}] 0 [expr {$W - $x_p0 + $nw_p}] $tap_h
    set left [tap_row psd psc 0.35 1.45]
    tap_row nsd nsc $x_p0 [expr {$W - $x_p0}]
    set right [tap_row psd psc [expr {$W - 1.45}] [expr {$W - 0.35}]]

    # local interconnect to the rail contacts of the cells on both sides
    rect li [expr {$x_bl - $hc}] 0 [expr {$x_bl + $hc}] $tap_h
    rect li [expr {$W - $x_pm - $hc}] 0 [expr {$W - $x_pm + $hc}] $tap_h

    # metal 1 strap joining both VSS lines
    set y [expr {$tap_h / 2}]
    rect m1 [expr {$x_vss - $via_h - 0.03}] [expr {$y - 0.16}] [expr {$x_vssr + $via_h + 0.03}] [expr {$y + 0.16}]
    foreach x [concat [lrange $left 0 0] [lrange $right end end]] {
        cut mcon $x $y
    }
    cut v1 $x_vss $y $via_h
    cut v1 $x_vssr $y $via_h
    foreach x [list $x_vss $x_bl $x_vdd [expr {$W - $x_bl}] $x_vssr] {
        rect m2 [expr {$x - $via_h}] 0 [expr {$x + $via_h}] $tap_h
    }
    save tap
}

# ---------------------------------------------------------------- array
# odd rows mirrored, so the taps below row 0, between rows 7 and 8 and above row 15 all meet a
# cell's bottom edge

proc array_rows {y0} {
    global rows bit_h tap_h
    set y $y0
    set ys {}
    place tap tap_bottom 0 $y
    set y [expr {$y + $tap_h}]
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $rows / 2} {
            place tap tap_middle 0 $y
            set y [expr {$y + $tap_h}]
        }
        if {$row % 2 == 0} {
            place bitcell x$row 0 $y
        } else {
            place bitcell x$row 0 [expr {$y + $bit_h}] v
        }
        lappend ys $y
        set y [expr {$y + $bit_h}]
    }
    place tap tap_top 0 $y
    return $ys
}

# ---------------------------------------------------------------- periphery helpers
# A row of gate fingers {length width}, centred on yc. Diffusion regions are 0.29 um with a column
# of contacts, 0.25 um and bare where bare has "-", and 0.40 um where fingers of two widths meet.
# Region centres come back in row_x, gate left edges in row_g.

proc contacts_in {h} {
    return [expr {max(1, int(($h - 0.08 + 0.17 + 1e-6) / 0.34))}]
}

proc mos_row {dtype ctype x0 yc fingers {bare {}}} {
    global row_x row_g
    set row_x {}
    set row_g {}
    set n [llength $fingers]
    set x $x0
    for {set i 0} {$i <= $n} {incr i} {
        set wl [expr {$i > 0 ? [lindex $fingers $i-1 1] : [lindex $fingers 0 1]}]
        set wr [expr {$i < $n ? [lindex $fingers $i 1] : $wl}]
        set h [expr {max($wl, $wr)}]
        set band [expr {min($wl, $wr)}]
        if {[lindex $bare $i] eq "-"} {
            rect $dtype $x [expr {$yc - $h / 2}] [expr {$x + 0.25}] [expr {$yc + $h / 2}]
            lappend row_x [expr {$x + 0.125}]
            set x [expr {$x + 0.25}]
        } elseif {$wl == $wr} {
            rect $dtype $x [expr {$yc - $h / 2}] [expr {$x + 0.29}] [expr {$yc + $h / 2}]
            lappend row_x [expr {$x + 0.145}]
            set x [expr {$x + 0.29}]
        } else {
            # narrow band beside the narrow finger, full height beside the wide one
            if {$wl < $wr} {
                rect $dtype $x [expr {$yc - $band / 2}] [expr {$x + 0.10}] [expr {$yc + $band / 2}]
                rect $dtype [expr {$x + 0.10}] [expr {$yc - $h / 2}] [expr {$x + 0.40}] [expr {$yc + $h / 2}]
                lappend row_x [expr {$x + 0.25}]
            } else {
                rect $dtype $x [expr {$yc - $h / 2}] [expr {$x + 0.30}] [expr {$yc + $h / 2}]
                rect $dtype [expr {$x + 0.30}] [expr {$yc - $band / 2}] [expr {$x + 0.40}] [expr {$yc + $band / 2}]
                lappend row_x [expr {$x + 0.15}]
            }
            set x [expr {$x + 0.40}]
        }
        if {[lindex $bare $i] ne "-"} {
            set xc [lindex $row_x end]
            set k [contacts_in $band]
            set y1 [expr {$yc - ($k - 1) * 0.17}]
            for {set j 0} {$j < $k} {incr j} {
                cut $ctype $xc [expr {$y1 + $j * 0.34}]
            }
            rect li [expr {$xc - 0.085}] [expr {$y1 - 0.165}] [expr {$xc + 0.085}] [expr {$yc + ($k - 1) * 0.17 + 0.165}]
        }
        if {$i < $n} {
            lassign [lindex $fingers $i] l w
            rect $dtype $x [expr {$yc - $w / 2}] [expr {$x + $l}] [expr {$yc + $w / 2}]
            rect poly $x [expr {$yc - $w / 2 - 0.13}] [expr {$x + $l}] [expr {$yc + $w / 2 + 0.13}]
            lappend row_g $x
            set x [expr {$x + $l}]
        }
    }
    return $x
}

# width of a row as mos_row draws it
proc row_width {fingers {bare {}}} {
    set n [llength $fingers]
    set x 0
    for {set i 0} {$i <= $n} {incr i} {
        set wl [expr {$i > 0 ? [lindex $fingers $i-1 1] : [lindex $fingers 0 1]}]
        set wr [expr {$i < $n ? [lindex $fingers $i 1] : $wl}]
        if {[lindex $bare $i] eq "-"} {
            set x [expr {$x + 0.25}]
        } elseif {$wl == $wr} {
            set x [expr {$x + 0.29}]
        } else {
            set x [expr {$x + 0.40}]
        }
        if {$i < $n} {
            set x [expr {$x + [lindex $fingers $i 0]}]
        }
    }
    return $x
}

# poly contact with its pad and local interconnect, long across (or along, dir v); mcon on top if asked
proc pcon {x y {mcon 0} {dir h}} {
    if {$dir eq "h"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    cut pc $x $y
    if {$mcon} {
        mpad $x $y
    }
}

# mcon with a metal 1 pad long in y (a track through it gives the length in x)
proc mpad {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# via1 with its metal 1 and metal 2 pads, both long in y
proc vpad {x y} {
    cut v1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# a metal 1 track at y from x1 to x2, past each end by e1 and e2
proc track {x1 x2 y {e1 0.16} {e2 0.16}} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1 $e2 $e1] x1 x2 e1 e2
    }
    rect m1 [expr {$x1 - $e1}] [expr {$y - 0.13}] [expr {$x2 + $e2}] [expr {$y + 0.13}]
}

# a node's local interconnect at xm up through an mcon, along metal 1 to a via at xv
proc link {xm xv y} {
    mpad $xm $y
    vpad $xv $y
    if {$xm != $xv} {
        track $xm $xv $y 0.145 0.16
    }
}

# metal 2 lines through a periphery block
proc lines {h xs} {
    foreach x $xs {
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $h
    }
}

# periphery nwell, wide enough for the sense amplifier's p rows
set pw_x0 0.535
set pw_x1 [expr {$bit_w - $pw_x0}]
set edge 0.15   ;# clearance kept inside a periphery block's top and bottom edges

# ---------------------------------------------------------------- precharge and equaliser
# bottom row: equaliser BL-BLB; top row: BL and BLB to VDD; one PRE_B bar between them

proc draw_precharge {} {
    global bit_w pre_w pre_l eq_w eq_l edge x_bl x_blb x_vdd x_vss x_vssr pw_x0 pw_x1 row_x row_g
    set W $bit_w
    new_cell precharge

    set eq [list [list $eq_l $eq_w]]
    set yc2 [expr {$edge + $eq_w / 2}]
    mos_row pdiff pdc [expr {$W / 2 - [row_width $eq] / 2}] $yc2 $eq
    set eq_x $row_x
    set eq_g $row_g
    foreach x $eq_x line [list $x_bl $x_blb] {
        link $x $line $yc2
    }

    set y_g [expr {$yc2 + $eq_w / 2 + 0.32}]
    set pre [list [list $pre_l $pre_w] [list $pre_l $pre_w]]
    set yc1 [expr {$y_g + 0.32 + $pre_w / 2}]
    mos_row pdiff pdc [expr {$W / 2 - [row_width $pre] / 2}] $yc1 $pre
    set y_top [expr {$yc1 + ([contacts_in $pre_w] - 1) * 0.17}]
    foreach x $row_x line [list $x_bl $x_vdd $x_blb] {
        link $x $line $y_top
    }

    # PRE_B bar joining the three gates
    foreach g $row_g {
        rect poly $g $y_g [expr {$g + $pre_l}] [expr {$yc1 - $pre_w / 2}]
    }
    rect poly $eq_g [expr {$yc2 + $eq_w / 2}] [expr {$eq_g + $eq_l}] $y_g
    rect poly [lindex $row_g 0] [expr {$y_g - 0.075}] [expr {[lindex $row_g end] + $pre_l}] [expr {$y_g + 0.075}]
    pcon [expr {$W / 2}] $y_g 1
    rect m1 0 [expr {$y_g - 0.13}] $W [expr {$y_g + 0.13}]

    set h [expr {$yc1 + $pre_w / 2 + 0.26}]
    rect nwell $pw_x0 -0.2 $pw_x1 [expr {$h + 0.2}]
    lines $h [list $x_vss $x_bl $x_vdd $x_blb $x_vssr]
    lab PRE_B m1 0.3 $y_g
    set ::control(PRE_B) $y_g
    save precharge
    return $h
}

# ---------------------------------------------------------------- sense amplifier
# From the bottom: p tap, n latch, SAE, n tap, p latch, isolation, ISO. Each latch pair is a
# cross quad: upper row SO-side pair left and SOB side right, lower row the other way round, so
# the pair shares one centroid and the left half mirrors the right with SO and SOB exchanged.
# The tail fingers stand at the ends of the n rows, and every row ends in a dummy whose
# terminals all sit on the rail. Lower-row drains and upper-row gates reach the far SO or SOB
# line on two metal 1 tracks of equal length.

proc tap_strip {type ctype x1 x2 y1} {
    global hc
    set y [expr {$y1 + 0.205}]
    rect $type $x1 $y1 $x2 [expr {$y1 + 0.41}]
    set n [expr {int(($x2 - $x1 - 0.24 + 0.17) / 0.34)}]
    set x [expr {($x1 + $x2) / 2 - ($n - 1) * 0.17}]
    for {set i 0} {$i < $n} {incr i} {
        cut $ctype [expr {$x + $i * 0.34}] $y
    }
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + ($n - 1) * 0.34 + 0.165}] [expr {$y + 0.085}]
    return $y
}

# a vertical local-interconnect strip at x from y1 to y2
proc strip {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# gate bar at y joining two fingers that end at ye, with its contact at x
proc bar {g1 g2 l ye y x {mcon 0}} {
    rect poly $g1 [expr {$y - 0.075}] [expr {$g2 + $l}] [expr {$y + 0.075}]
    foreach g [list $g1 $g2] {
        rect poly $g [expr {min($y, $ye)}] [expr {$g + $l}] [expr {max($y, $ye)}]
    }
    pcon $x $y $mcon
}

# the upper row of one type of the sense amplifier's cross quad, over the lower row drawn at yb
# (gate edges in lower), fingers f wide and l long, and the latch gates of both: in the lower row,
# fingers first and first + 1 to SO and the next two to SOB, on a line gap above it; in the upper
# row, crossed, first and first + 1 to SOB on a line gap below it and the next two down to SO at the
# join line, steps pitches above the lower line and a pitch below the upper one. A list of the
# lower line's height, the join line's and the upper row's centre.
proc latch_rows {dtype ctype x0 fingers yb lower first f l gap steps pitch x_so x_sob} {
    global row_g
    set y_pb [expr {$yb + $f / 2 + $gap}]
    set y_t2 $y_pb
    for {set i 0} {$i < $steps} {incr i} {
        set y_t2 [expr {$y_t2 + $pitch}]
    }
    set y_pa [expr {$y_t2 + $pitch}]
    set ya [expr {$y_pa + $gap + $f / 2}]
    set ye [expr {$yb + $f / 2}]
    bar [lindex $lower $first] [lindex $lower [expr {$first + 1}]] $l $ye $y_pb $x_so 1
    vpad $x_so $y_pb
    bar [lindex $lower [expr {$first + 2}]] [lindex $lower [expr {$first + 3}]] $l $ye $y_pb $x_sob 1
    vpad $x_sob $y_pb

    mos_row $dtype $ctype $x0 $ya $fingers
    set upper $row_g
    set ye [expr {$ya - $f / 2}]
    bar [lindex $upper $first] [lindex $upper [expr {$first + 1}]] $l $ye $y_pa $x_so 1
    track $x_so $x_sob $y_pa 0.145 0.16
    vpad $x_sob $y_pa
    bar [lindex $upper [expr {$first + 2}]] [lindex $upper [expr {$first + 3}]] $l $ye $y_pa $x_sob
    strip $x_sob $y_pa [expr {$y_t2 - 0.085}]
    link $x_sob $x_so $y_t2
    return [list $y_pb $y_t2 $ya]
}

proc draw_sense_amp {} {
    global bit_w edge iso_w iso_l lp_w lp_l ln_w ln_l tail_w tail_l pw_x0 pw_x1
    global x_bl x_blb x_vdd x_vss x_vssr row_x row_g
    set W $bit_w
    if {$lp_l != $ln_l} {
        error "the p and n latch fingers must have one length, so that their drains stand under the SO and SOB lines"
    }
    set x_so [expr {$W / 2 - 0.29 - $lp_l}]
    set x_sob [expr {$W - $x_so}]
    set pitch 0.46
    new_cell sense_amp

    set nf [expr {$ln_w / 4}]
    set tf [expr {$tail_w / 4}]
    set pf [expr {$lp_w / 4}]
    set nrow [list [list $tail_l $tf] [list $tail_l $tf] [list $ln_l $nf] [list $ln_l $nf] \
        [list $ln_l $nf] [list $ln_l $nf] [list $tail_l $tf] [list $tail_l $tf]]
    set prow [list [list $lp_l $pf] [list $lp_l $pf] [list $lp_l $pf] [list $lp_l $pf] \
        [list $lp_l $pf] [list $lp_l $pf]]
    set nx0 [expr {$W / 2 - [row_width $nrow] / 2}]
    set px0 [expr {$W / 2 - [row_width $prow] / 2}]

    # p tap joining the VSS lines
    set y_ptap [tap_strip psd psc 0.35 [expr {$W - 0.35}] $edge]
    rect li [expr {$x_vss - 0.085}] [expr {$y_ptap - 0.085}] [expr {$x_vssr + 0.085}] [expr {$y_ptap + 0.085}]
    link $x_vss $x_vss $y_ptap
    link $x_vssr $x_vssr $y_ptap

    # lower n row: SOB-side pair left, SO-side pair right
    set y_c1 [expr {$y_ptap + 0.085 + 0.17 + 0.085 + 0.015}]
    set y_c2 [expr {$y_c1 + $pitch}]
    set yb [expr {max($y_ptap + 0.205 + 0.27, $y_c2 - $nf / 2) + $nf / 2}]
    mos_row ndiff ndc $nx0 $yb $nrow
    set nb_x $row_x
    set nb_g $row_g
    lassign $nb_x n0 n1 n2 n3 n4 n5 n6 n7 n8
    foreach x [list $n0 $n1 $n7 $n8] {
        strip $x $y_ptap $yb
    }
    strip $n5 $yb [expr {$y_c1 - 0.085}]
    link $n5 $x_so $y_c1
    strip $n3 $yb [expr {$y_c2 - 0.085}]
    link $n3 $x_sob $y_c2

    # n channel: lower row's gates to their own line, tail join, upper row's gates across
    lassign [latch_rows ndiff ndc $nx0 $nrow $yb $nb_g 2 $nf $ln_l 0.28 2 $pitch $x_so $x_sob] y_pb y_t2 ya
    set y_tail [expr {$y_pb + $pitch}]

    foreach x [list $n2 $n4 $n6] {
        strip $x $yb $ya
        mpad $x $y_tail
    }
    track $n2 $n6 $y_tail 0.145 0.145

    # dummies and tail fingers: one poly strip through both rows each
    set y_dummy [expr {($y_tail + $y_t2) / 2}]
    foreach i {0 7} {
        set g [lindex $nb_g $i]
        rect poly $g $yb [expr {$g + $tail_l}] $ya
        pcon [expr {$g + $tail_l / 2}] $y_dummy 0 v
    }
    foreach {x1 x2} [list $n0 $n1 $n7 $n8] {
        rect li [expr {$x1 - 0.085}] $yb [expr {$x2 + 0.085}] $ya
    }
    set y_sae [expr {$ya + $nf / 2 + 0.28}]
    foreach i {1 6} {
        set g [lindex $nb_g $i]
        rect poly $g $yb [expr {$g + $tail_l}] $y_sae
        pcon [expr {$g + $tail_l / 2}] $y_sae 1 v
    }
    rect m1 0 [expr {$y_sae - 0.13}] $W [expr {$y_sae + 0.13}]
    set y_top [expr {$ya + ([contacts_in $nf] - 1) * 0.17}]
    link $n3 $x_so $y_top
    link $n5 $x_sob $y_top

    # n tap for the p rows, tied to the VDD line
    set y_nw [expr {$ya + $nf / 2 + 0.34}]
    set y_ntap [tap_strip nsd nsc $px0 [expr {$W - $px0}] [expr {max($y_nw + 0.18, $y_sae + 0.085 + 0.19)}]]
    link $x_vdd $x_vdd $y_ntap

    # lower p row, drains across
    set y_d1 [expr {$y_ntap + 0.43}]
    set y_d2 [expr {$y_d1 + $pitch}]
    set yb [expr {max($y_ntap + 0.205 + 0.27 + $pf / 2, $y_d2)}]
    mos_row pdiff pdc $px0 $yb $prow
    set pb_x $row_x
    set pb_g $row_g
    lassign $pb_x p0 p1 p2 p3 p4 p5 p6
    foreach x [list $p0 $p1 $p3 $p5 $p6] {
        strip $x $y_ntap $yb
    }
    strip $p4 $yb [expr {$y_d1 - 0.085}]
    link $p4 $x_so $y_d1
    strip $p2 $yb [expr {$y_d2 + 0.085}]
    link $p2 $x_sob $y_d2

    # p channel
    lassign [latch_rows pdiff pdc $px0 $prow $yb $pb_g 1 $pf $lp_l 0.32 1 $pitch $x_so $x_sob] y_pb y_t2 ya
    foreach x [list $p0 $p1 $p3 $p5 $p6] {
        strip $x $yb $ya
    }
    foreach i {0 5} {x1 x2} [list $p0 $p1 $p5 $p6] {
        set g [lindex $pb_g $i]
        rect poly $g $yb [expr {$g + $lp_l}] $ya
        pcon [expr {$g + $lp_l / 2}] $y_t2 0 v
        rect li [expr {$x1 - 0.085}] [expr {$y_t2 - 0.165}] [expr {$x2 + 0.085}] [expr {$y_t2 + 0.165}]
    }
    link $p2 $x_so $ya
    link $p4 $x_sob $ya

    # isolation: BL to SO and BLB to SOB, gates up to ISO
    set fi [list [list $iso_l $iso_w]]
    set yi [expr {$ya + $pf / 2 + 0.47 + $iso_w / 2}]
    mos_row pdiff pdc [expr {$x_so + 0.145 - [row_width $fi]}] $yi $fi
    set il_x $row_x
    set il_g [lindex $row_g 0]
    mos_row pdiff pdc [expr {$x_sob - 0.145}] $yi $fi
    set ir_x $row_x
    set ir_g [lindex $row_g 0]
    set y_top [expr {$yi + ([contacts_in $iso_w] - 1) * 0.17}]
    link [lindex $il_x 0] $x_bl $y_top
    link [lindex $il_x 1] $x_so $y_top
    link [lindex $ir_x 0] $x_sob $y_top
    link [lindex $ir_x 1] $x_blb $y_top
    set y_iso [expr {$yi + $iso_w / 2 + 0.36}]
    foreach g [list $il_g $ir_g] {
        rect poly $g [expr {$yi + $iso_w / 2}] [expr {$g + $iso_l}] $y_iso
        pcon [expr {$g + $iso_l / 2}] $y_iso 1 v
    }
    rect m1 0 [expr {$y_iso - 0.13}] $W [expr {$y_iso + 0.13}]

    set h [expr {$y_iso + 0.165 + 0.15}]
    rect nwell $pw_x0 $y_nw $pw_x1 [expr {$h + 0.2}]
    lines $h [list $x_vss $x_bl $x_vdd $x_blb $x_vssr]
    rect m2 [expr {$x_so - 0.13}] 0 [expr {$x_so + 0.13}] $y_top
    rect m2 [expr {$x_sob - 0.13}] 0 [expr {$x_sob + 0.13}] $y_top
    lab SAE m1 0.3 $y_sae
    lab ISO m1 0.3 $y_iso
    set ::control(SAE) $y_sae
    set ::control(ISO) $y_iso
    lab SO m2 $x_so 0.2
    lab SOB m2 $x_sob 0.2
    save sense_amp
    return $h
}

# ---------------------------------------------------------------- write driver
# both pull-down stacks in one row, BL - WDEN - DB - VSS - D - WDEN - BLB, over the data inverter

proc draw_write_driver {} {
    global bit_w edge wd_w wd_l wdi_pw wdi_nw wdi_l
    global x_bl x_blb x_vdd x_vss x_vssr row_x row_g lp_l
    set W $bit_w
    set x_so [expr {$W / 2 - 0.29 - $lp_l}]
    set x_sob [expr {$W - $x_so}]
    new_cell write_driver

    # data inverter; the p tap's implant ends at the column's edge
    set yc [expr {$edge + 0.18 + $wdi_pw / 2}]
    set tap_x0 0.125
    tap_strip psd psc $tap_x0 [expr {$tap_x0 + 0.41}] [expr {$yc - 0.205}]
    set n_x0 [expr {$tap_x0 + 0.41 + 0.27}]
    set n_end [mos_row ndiff ndc $n_x0 $yc [list [list $wdi_l $wdi_nw]]]
    lassign $row_x n_vss n_db
    set n_g [lindex $row_g 0]
    set p_x0 [expr {$n_end + 0.52}]
    set p_end [mos_row pdiff pdc $p_x0 $yc [list [list $wdi_l $wdi_pw]]]
    lassign $row_x p_db p_vdd
    set p_g [lindex $row_g 0]
    tap_strip nsd nsc [expr {$p_end + 0.27}] [expr {$p_end + 0.84}] [expr {$yc - 0.205}]
    rect nwell [expr {$p_x0 - 0.18}] [expr {$yc - $wdi_pw / 2 - 0.18}] [expr {$p_end + 0.84 + 0.18}] [expr {$yc + $wdi_pw / 2 + 0.18}]
    rect li $tap_x0 [expr {$yc - 0.085}] $n_vss [expr {$yc + 0.085}]
    rect li $p_vdd [expr {$yc - 0.085}] [expr {$p_end + 0.6}] [expr {$yc + 0.085}]
    link $n_vss $x_vss $yc
    link $p_vdd $x_vdd $yc

    # inverter gates joined above the devices; DB across in local interconnect
    set y_bar [expr {$yc + $wdi_pw / 2 + 0.15}]
    rect poly $n_g [expr {$y_bar - 0.075}] [expr {$p_g + $wdi_l}] [expr {$y_bar + 0.075}]
    rect poly $n_g [expr {$yc + $wdi_nw / 2}] [expr {$n_g + $wdi_l}] $y_bar
    rect poly $p_g [expr {$yc + $wdi_pw / 2}] [expr {$p_g + $wdi_l}] $y_bar
    set y_db [expr {$yc + 0.40}]
    strip $n_db $yc [expr {$y_db + 0.085}]
    strip $p_db $yc [expr {$y_db + 0.085}]
    rect li [expr {$n_db - 0.085}] [expr {$y_db - 0.085}] [expr {$p_db + 0.085}] [expr {$y_db + 0.085}]

    # stacks: DB and D gates down to their contacts, staggered
    set y_d [expr {$y_bar + 0.43}]
    set y_dbc [expr {$y_d + 0.55}]
    set fw [list [list $wd_l $wd_w] [list $wd_l $wd_w] [list $wd_l $wd_w] [list $wd_l $wd_w]]
    set bare {{} - {} - {}}
    set yw [expr {$y_dbc + 0.52 + $wd_w / 2}]
    mos_row ndiff ndc [expr {$W / 2 - [row_width $fw $bare] / 2}] $yw $fw $bare
    lassign $row_x w_bl - w_vss - w_blb
    lassign $row_g g_lw g_ld g_bd g_bw
    set y_bot [expr {$yw - $wd_w / 2}]
    set y_top [expr {$yw + $wd_w / 2}]

    rect poly $n_g $y_bar [expr {$n_g + $wdi_l}] $y_d
    pcon [expr {$n_g + $wdi_l / 2}] $y_d 1
    rect poly $g_bd $y_d [expr {$g_bd + $wd_l}] $y_bot
    pcon [expr {$g_bd + $wd_l / 2}] $y_d 1 v
    rect m1 0 [expr {$y_d - 0.13}] $W [expr {$y_d + 0.13}]
    rect poly $g_ld $y_dbc [expr {$g_ld + $wd_l}] $y_bot
    pcon [expr {$g_ld + $wd_l / 2}] $y_dbc 0 v
    strip $p_db $y_db [expr {$y_dbc + 0.085}]
    rect li [expr {$p_db - 0.085}] [expr {$y_dbc - 0.165}] [expr {$g_ld + $wd_l / 2}] [expr {$y_dbc + 0.085}]

    # bitlines and rail
    set k [contacts_in $wd_w]
    set c_top [expr {$yw + ($k - 1) * 0.17}]
    link $w_bl $x_bl $c_top
    link $w_blb $x_blb $c_top
    set c_vss [expr {$yw - ($k - 3) * 0.17}]
    mpad $w_vss $c_vss
    track $x_vss $x_vssr $c_vss
    vpad $x_vss $c_vss
    vpad $x_vssr $c_vss

    # WDEN over the outer gates
    set y_en [expr {$y_top + 0.52}]
    foreach g [list $g_lw $g_bw] {
        rect poly $g $y_top [expr {$g + $wd_l}] $y_en
        pcon [expr {$g + $wd_l / 2}] $y_en 1 v
    }
    rect m1 0 [expr {$y_en - 0.13}] $W [expr {$y_en + 0.13}]

    set h [expr {$y_en + 0.165 + $edge}]
    lines $h [list $x_vss $x_bl $x_so $x_vdd $x_sob $x_blb $x_vssr]
    lab D m1 0.3 $y_d
    lab WDEN m1 0.3 $y_en
    set ::control(D) $y_d
    set ::control(WDEN) $y_en
    save write_driver
    return $h
}

# ---------------------------------------------------------------- column
# write driver, sense amplifier and precharge below the array; row 15 at the top

proc draw_column {} {
    global bit_w bit_h tap_h y_wl x_bl x_blb x_vdd x_vss x_vssr x_n1 x_p0 y_q lp_l
    set W $bit_w
    set h_wd [draw_write_driver]
    set h_sa [draw_sense_amp]
    set h_pre [draw_precharge]
    draw_bitcell
    draw_tap

    new_cell column
    place write_driver xwd 0 0
    place sense_amp xsa 0 $h_wd
    set y_pre [expr {$h_wd + $h_sa}]
    place precharge xpre 0 $y_pre
    set y_array [expr {$y_pre + $h_pre}]
    set ys [array_rows $y_array]
    set h [expr {[lindex $ys end] + $bit_h + $tap_h}]

    # wordlines, controls and data in metal 1 at the left edge
    set row 0
    foreach y $ys {
        set y [expr {$y + $y_wl}]
        pin WL$row m1 0 [expr {$y - 0.115}] 0.5 [expr {$y + 0.115}]
        incr row
    }
    foreach {name y0} [list D 0 WDEN 0 SAE $h_wd ISO $h_wd PRE_B $y_pre] {
        set y [expr {$y0 + $::control($name)}]
        pin $name m1 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
    }

    # metal 2 lines: supplies, bitlines, sense nodes
    set x_so [expr {$W / 2 - 0.29 - $lp_l}]
    foreach {name x y} [list VSS $x_vss 0 VDD $x_vdd 0 SO $x_so 0 SOB [expr {$W - $x_so}] 0 \
            BL $x_bl $y_pre BLB $x_blb $y_pre] {
        pin $name m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.5}]
    }

    # storage nodes on the local interconnect between the n and p strips, every row, so that
    # a bench can still set and probe them when a layout fault breaks the match
    set xq [expr {($x_n1 + $x_p0) / 2}]
    set row 0
    foreach y $ys {
        if {$row % 2} {
            set yq [expr {$y + $bit_h - $y_q}]
            set yqb [expr {$y + $y_q}]
        } else {
            set yq [expr {$y + $y_q}]
            set yqb [expr {$y + $bit_h - $y_q}]
        }
        pin x${row}_Q li [expr {$xq - 0.1}] [expr {$yq - 0.085}] [expr {$xq + 0.1}] [expr {$yq + 0.085}]
        pin x${row}_QB li [expr {$W - $xq - 0.1}] [expr {$yqb - 0.085}] [expr {$W - $xq + 0.1}] [expr {$yqb + 0.085}]
        incr row
    }
    save column
    return [list $W $h]
}

# Magic carries on after an error in a sourced script: leave with a status instead
if {[catch {
    lassign [draw_column] column_w column_h
    puts [format "column: %.2f x %.2f um, bitcell %.2f x %.2f um" $column_w $column_h $bit_w $bit_h]
    gds write column
} message]} {
    puts stderr "column.tcl: $message"
    exit 1
}
quit -noprompt
