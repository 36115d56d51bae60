package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts fit.tcl]
source [file join $root tests write_case.tcl]

# a made-up process with round numbers and no mismatch to speak of, so every figure is a few
# lines of hand arithmetic (see each test): oxide 3.45306 nm gives 10.000 fF/um2, gradings of 0
# make the junctions bias-free
set small {
set rows 4
set columns 2
set width_min 0.5
set length_min 0.1
set length_max 20.0
set grid 0.01
set contacted_diffusion 0.3
set nfet_avt 1e-6
set nfet_geometry {0 1 0 1 0 1}
set pfet_avt 1e-6
set allowance_sigmas 3
set surface_potential 0.8
set nfet_junction {
    area 1.0 sidewall 0.1 gate_edge 0.2 area_grading 0 sidewall_grading 0 gate_edge_grading 0
    area_potential 1 sidewall_potential 1 gate_edge_potential 1
}
set pfet_junction {
    area 0.5 sidewall 0.1 gate_edge 0.1 area_grading 0 sidewall_grading 0 gate_edge_grading 0
    area_potential 1 sidewall_potential 1 gate_edge_potential 1
}
set nfet_overlap 0.3
set pfet_overlap 0.1
set nfet_oxide_thickness 3.45306
set pfet_oxide_thickness 3.45306
set bitline_pitch 2.0
set bitline_run 2.0
set wordline_pitch 3.0
set wordline_run 1.0
set wire_capacitance 0.1
set contact_capacitance 0.05
set precharge_width 1.0
set precharge_length 0.1
set equaliser_width 0.5
set equaliser_length 0.1
set write_driver_width 1.0
set write_driver_length 0.1
set isolation_width 1.0
set isolation_length 0.1
set sense_nfet_width 2.0
set sense_nfet_length 0.2
set sense_pfet_width 1.0
set sense_pfet_length 0.2
set latch_nfet_width 0.5
set latch_pfet_width 1.0
set latch_length 0.1
set sense_gate_fraction 0.5
set wordline_driver_nfet_width 1.0
set wordline_driver_pfet_width 2.0
set wordline_driver_length 0.1
set pass_width 0.5
set pull_down_length 0.1
set pull_down_allowance_max 1.0
set pull_up_width 0.5
set read_rise_fraction 0.1
set write_level 0.1
set bitline_drop 0.1
set code_split_aim 0.065
set code_split_min 0.045
set code_split_max 0.100
tap_step tt 50
corner tt {
    vdd 1.0 nfet_vt 0.2 nfet_vt_length 0 nfet_body 0 nfet_vsat 100 nfet_ecrit 2.0
    nfet_vt_linear 0.2 nfet_vt_linear_length 0 nfet_mobility 1000 nfet_length_offset 0
    nfet_threshold 0.4 nfet_threshold_length 0 pfet_vt 0.3 pfet_vt_length 0 pfet_vsat 50 pfet_ecrit 2.0
    nfet_junction_scale 1 pfet_junction_scale 1 overlap_scale 1
}
}

proc run_script {script args} {
    set command [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}f $value}
}

set small_params [size::load [write_case size_small.tcl $small]]
set small_corner [dict get $small_params corners tt]
# a pass gate 0.5/1.0, the pull-down 2.0/0.1
set small_cell [dict create pass_width 0.5 pass_length 1.0 down_width 2.0 down_length 0.1 up_width 0.5 up_length 1.0]

# device equations

test size-current-1 "velocity-saturated: 0.5 x 100 x 10 x 0.8^2 / (0.8 + 2 x 1.5) = 84.2105 uA, and the long-channel limit" -body {
    rounded [list [size::saturated 0.5 1.5 0.8 100 2.0 10.0] [size::saturated 0.5 1.5 0.8 100 2.0 20.0] \
        [size::saturated 1.0 1.5 0.8 100 2.0 10.0] [size::saturated 0.5 1000.0 0.8 100 2.0 10.0] \
        [size::saturated 0.5 1.5 -0.1 100 2.0 10.0]]
} -result {84.2105 168.4211 168.4211 0.1599 0.0000}

test size-current-2 "linear: 0.1 x 1000 x 10 x (1/1) x (0.8 - 0.1) x 0.2 = 140 uA; offset 1 halves it; E_crit 1 V/um divides by 1.2" -body {
    rounded [list [size::linear 1.0 1.0 0.8 0.2 1000 0.0 1e12 10.0] [size::linear 1.0 1.0 0.8 0.2 1000 1.0 1e12 10.0] \
        [size::linear 1.0 1.0 0.8 0.2 1000 0.0 1.0 10.0] [size::linear 1.0 1.0 0.8 0.4 1000 0.0 1e12 10.0]]
} -result {140.0000 70.0000 116.6667 240.0000}

test size-current-3 "threshold: 0.5 + 0.03/0.15 + 0.4 (sqrt(1.0) - sqrt(0.8)) = 0.742229 V; the slope takes its sign" -body {
    rounded [list [size::threshold $small_params 0.5 0.03 0.4 0.15 0.2] [size::threshold $small_params 0.5 -0.03 0.4 0.15 0.2] \
        [size::threshold $small_params 0.5 0.0 0.4 0.15 0.0]] 6
} -result {0.742229 0.342229 0.500000}

test size-current-4 "nfet 500 x 0.8^2 / 2.8 = 114.2857 uA, 0.1 V of shift or of source lift gives 90.7407; pfet 250 x 0.7^2 / 2.7 = 45.3704, 0.1 V strong 57.1429" -body {
    set base [size::nfet_saturated $small_params $small_corner 0.5 1.0 1.0 0.0 0.0]
    set shifted [size::nfet_saturated $small_params $small_corner 0.5 1.0 1.0 0.0 0.1]
    set lifted [size::nfet_saturated $small_params $small_corner 0.5 1.0 1.0 0.1 0.0]
    rounded [list $base $shifted $lifted [size::pfet_saturated $small_params $small_corner 0.5 1.0 1.0 0.0] \
        [size::pfet_saturated $small_params $small_corner 0.5 1.0 1.0 -0.1]]
} -result {114.2857 90.7407 90.7407 45.3704 57.1429}

# read balance and the ratios

test size-read-1 "read rise balances the two currents (about 114 uA over 16000 uA/V, 7 mV), and a wider pull-down lifts the node less" -body {
    set rise [size::read_rise $small_params $small_corner $small_cell 0.0]
    lassign [size::read_currents $small_params $small_corner $small_cell $rise 0.0 0.0] pass down
    set wider [size::read_rise $small_params $small_corner [dict replace $small_cell down_width 4.0] 0.0]
    list [expr {abs($pass - $down) < 1e-6 * $pass}] [expr {$wider < $rise}] [expr {$rise > 0.005 && $rise < 0.01}]
} -result {1 1 1}

test size-read-2 "pull-down for a 0.1 V rise: pass 500 x 0.49 / 2.7 = 90.741 uA against 10000 x 0.075 / 1.5 = 500 uA/um, so 0.1815 um" -body {
    rounded [list [size::down_width_needed $small_params $small_corner $small_cell]]
} -result {0.1815}

test size-write-1 "write: pass gate 500 x 0.55 x 0.3 / 1.15 = 71.739 uA; pull-up 122.5 / (0.7 + 2L) balances at L = 0.5038, 0.51 on the grid" -body {
    lassign [size::write_currents $small_params $small_corner $small_cell 1.0] pass up
    lassign [size::up_length_needed $small_params $small_cell] length exact corner
    concat [rounded [list $pass $up $length $exact]] $corner
} -result {71.7391 45.3704 0.5100 0.5038 tt}

test size-write-2 "no write when the node would have to fall below the write level" -body {
    set params [dict replace $small_params write_level 0.45]
    list [catch {size::write_currents $params $small_corner $small_cell 1.0} message] \
        [string match "*no write at 0.45 V*" $message]
} -result {1 1}

# capacitances

test size-bitline-1 "C_bit terms by hand: drains 4 x 0.56, wire 10 um, precharge 0.51, equaliser 0.285, driver 0.96, isolation 2.02, sense node 6.77" -body {
    set terms [size::bitline_terms $small_params $small_corner $small_cell]
    concat [rounded [lmap {label value text} $terms {set value}]] [rounded [list [size::total $terms]]]
} -result {2.2400 1.0000 0.5100 0.2850 0.9600 2.0200 6.7700 13.7850}

test size-bitline-2 "junctions follow the grading: 0.15 fF of area at zero bias, 0.15/2^0.5 at 1 V on a 1 V potential" -body {
    set params $small_params
    dict set params nfet_junction area_grading 0.5
    set zero [size::junction $params nfet 0.5 0.0 1.0]
    set biased [size::junction $params nfet 0.5 1.0 1.0]
    rounded [list $zero [expr {$zero - $biased}] [size::junction $params nfet 0.5 0.0 2.0]]
} -result {0.3600 0.0439 0.7200}

test size-wordline-1 "C_word by hand: 4 gates x (10 x 0.5 + 2 x 0.3 x 0.5) = 21.2, wire 7 um, driver drains 0.66 + 0.3 + 0.76 + 0.2" -body {
    set terms [size::wordline_terms $small_params $small_corner $small_cell]
    concat [rounded [lmap {label value text} $terms {set value}]] [rounded [list [size::total $terms]]]
} -result {21.2000 0.7000 1.9200 23.8200}

# code split and the length search

test size-split-1 "split a code adds: 30 uA x 70 ps / 30 fF = 70 mV" -body {
    rounded [list [size::code_split 30.0 70.0 30.0] [size::code_split 30.0 35.0 30.0]]
} -result {70.0000 35.0000}

test size-split-2 "at a made-up corner the split is the cell current x 50 ps / 13.785 fF" -body {
    set row [dict get [size::splits $small_params $small_cell] tt]
    set current [size::read_current $small_params $small_corner $small_cell 0.0]
    list [rounded [list [dict get $row bitline] [dict get $row needed]]] \
        [expr {abs([dict get $row split_nominal] - $current * 50.0 / 13.785) < 1e-6}] \
        [expr {abs([dict get $row split_weak] - [dict get $row split_nominal]) < 1e-3}]
} -result {{13.7850 17.9205} 1 1}

test size-split-3 "window score: the largest split against 100 mV, the least against 45 mV, in either order of the corners" -body {
    set first [dict create a {split_nominal 60 split_weak 50} b {split_nominal 90 split_weak 80}]
    set second [dict create b {split_nominal 90 split_weak 80} a {split_nominal 60 split_weak 50}]
    set third [dict create a {split_nominal 60 split_weak 30} b {split_nominal 70 split_weak 65}]
    concat [rounded [size::window_score $small_params $first]] [rounded [size::window_score $small_params $second]] \
        [rounded [size::window_score $small_params $third]]
} -result {1.1111 50.0000 90.0000 1.1111 50.0000 90.0000 0.6667 30.0000 70.0000}

test size-length-1 "length search: the split 320/(0.8 + 2L) x 50/13.785 meets sqrt(45 x 100) mV at L = 8.2512, 8.25 on the grid (67.0914 mV, less 0.002 for the node rise)" -body {
    set params $small_params
    dict set params corners tt nfet_mobility 1e5
    lassign [size::pass_length_search $params $small_cell] length score low high
    concat [rounded [list $length] 2] [rounded [list $score $low]]
} -result {8.25 1.4905 67.0895}

test size-length-2 "two corners whose splits differ by more than the window: the rule fails and says so" -body {
    set text [string map {"tap_step tt 50" "tap_step tt 50\ntap_step slow 150"} $small]
    append text [string map {"corner tt" "corner slow"} [string range $small [string first "corner tt" $small] end]]
    lassign [run_script size.tcl [write_case size_spread.tcl $text]] status output
    list $status [regexp {no pass-gate length puts the split of one code inside 45 to 100 mV} $output]
} -result {1 1}

test size-derive-1 "the small process: pass gate from the split, pull-down at the minimum, pull-up from the write" -body {
    set params $small_params
    dict set params corners tt nfet_mobility 1e5
    set result [size::derive $params]
    set cell [dict get $result cell]
    rounded [list [dict get $cell pass_width] [dict get $cell pass_length] [dict get $cell down_width] \
        [dict get $cell up_length]] 2
} -result {0.50 8.25 0.50 0.10}

# the kit

set kit_path [file join $root params sky130.tcl]
lassign [run_script size.tcl $kit_path [file join $root cells bitcell.sch]] kit_status kit_output

test size-kit-1 "the kit's nfet and pfet mismatch at known geometries" -body {
    set params [size::load $kit_path]
    rounded [list [expr {1e3 * [size::nfet_sigma $params 0.42 0.15]}] \
        [expr {1e3 * [size::nfet_sigma $params 1.0 0.15]}] \
        [expr {1e3 * [size::pfet_sigma $params 0.42 0.4]}]]
} -result {55.4463 20.4128 14.2872}

test size-kit-2 "the rule runs on the kit and prints sizes, both ratios, the five corners and the window" -body {
    list $kit_status [regexp {\npass_gate +0\.42 +[0-9.]+ } $kit_output] [regexp {\nCR = [0-9.]+ \(at least} $kit_output] \
        [regexp {\nPR = [0-9.]+ \(at most} $kit_output] \
        [regexp -all -line {^(tt|ss_cold|ff_hot|sf_cold|fs_hot) +[0-9.]+ +[0-9.]+ } $kit_output] \
        [regexp {geometric centre of the window} $kit_output]
} -result {0 1 1 1 5 1}

test size-kit-3 "both capacitances say they are not extracted yet" -body {
    list [regexp {C_bit += [0-9.]+ fF by hand.*extracted: not drawn yet} $kit_output] \
        [regexp {C_word += [0-9.]+ fF by hand.*extracted: not drawn yet} $kit_output]
} -result {1 1}

test size-kit-4 "the schematic's junctions follow the layout rule (W x 0.29, 2(W + 0.29))" -body {
    set channel [open [file join $root cells bitcell.sch] r]
    set schematic [read $channel]
    close $channel
    set mismatches {}
    foreach device {MPG1 MPG2 MPD1 MPD2 MPU1 MPU2} {
        if {![regexp "name=$device W=(\[0-9.\]+) L=(\[0-9.\]+) \[^\n\]*\nad=(\\S+) as=(\\S+) pd=(\\S+) ps=(\\S+)" \
                $schematic -> width length ad as pd ps]} {
            lappend mismatches "$device missing"
            continue
        }
        foreach area [list $ad $as] perimeter [list $pd $ps] {
            if {abs($area - $width * 0.29) > 1e-4 || abs($perimeter - 2 * ($width + 0.29)) > 1e-4} {
                lappend mismatches "$device junction $area $perimeter"
            }
        }
    }
    set mismatches
} -result {}

test size-schematic-1 "a schematic with the rule's sizes passes, each differing device is named, a missing one fails" -body {
    set cell [dict create pass_width 0.42 pass_length 1.5 down_width 0.8 down_length 0.15 up_width 0.42 up_length 1.2]
    set text {}
    foreach {name width length} {MPG1 0.42 1.5 MPG2 0.42 1.5 MPD1 0.8 0.15 MPD2 0.8 0.15 MPU1 0.42 1.2 MPU2 0.42 1.2} {
        append text "C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=$name W=$width L=$length nf=1 mult=1}\n"
    }
    set same [size::compare_schematic $cell [size::schematic_sizes [write_case size_same.sch $text]]]
    set other [size::compare_schematic $cell [size::schematic_sizes [write_case size_other.sch \
        [string map {"MPU2 W=0.42 L=1.2" "MPU2 W=0.42 L=0.33"} $text]]]]
    set missing [catch {size::schematic_sizes [write_case size_missing.sch [regsub {[^\n]*MPD2[^\n]*\n} $text ""]]} message]
    list $same $other $missing [string match "*has no MPD2" $message]
} -result {{} {{MPU2 0.42/0.33, rule 0.42/1.20}} 1 1}

test size-schematic-2 "the kit run reports on the schematic, and names every device that differs" -body {
    set sizes [size::schematic_sizes [file join $root cells bitcell.sch]]
    set cell [dict get [size::derive [size::load $kit_path]] cell]
    set differences [size::compare_schematic $cell $sizes]
    if {[llength $differences]} {
        set expected "differs from the rule: [join $differences {; }]"
    } else {
        set expected "carries the rule's sizes"
    }
    expr {[string first $expected $kit_output] >= 0}
} -result 1

# fitting

# points {vgs vds vsb L W I} from the model with known constants
proc made_up_saturated {constants vgs_list vsb_list} {
    set points {}
    foreach length {0.15 0.5 2.0} {
        foreach vgs $vgs_list {
            foreach vsb $vsb_list {
                set point [list $vgs 1.5 $vsb $length 0.42]
                lappend points [concat $point [fit::saturated_model $point 8.0 0.8 $constants]]
            }
        }
    }
    return $points
}

test fit-1 "the saturated fit finds the constants of a made-up nfet: vt 0.45, slope 0.02, body 0.4, vsat 90, E_crit 6" -body {
    set points [made_up_saturated {0.45 0.02 0.4 90.0 6.0} {1.2 1.3 1.4 1.5 1.6 1.7 1.8} {0.0 0.1 0.2 0.3}]
    rounded [fit::saturated $points 8.0 0.8] 3
} -result {0.450 0.020 0.400 90.000 6.000}

test fit-2 "the saturated fit of a made-up pfet with no body term: vt 0.95, slope -0.04, vsat 35, E_crit 7" -body {
    set points [made_up_saturated {0.95 -0.04 0.0 35.0 7.0} {1.6 1.65 1.7 1.75 1.8} {0.0}]
    rounded [fit::saturated $points 8.0 0.8 0] 3
} -result {0.950 -0.040 0.000 35.000 7.000}

test fit-3 "the linear fit finds vt 0.5, slope -0.02, mobility 250, offset 0.1 with the body and E_crit given" -body {
    set points {}
    foreach length {0.15 0.5 2.0} {
        foreach vds {0.05 0.1 0.15 0.2 0.25 0.3} {
            foreach {vgs vsb} {1.8 0.0 1.5 0.3} {
                set point [list $vgs $vds $vsb $length 0.42]
                lappend points [concat $point [fit::linear_model $point 8.0 0.8 {0.5 -0.02 0.4 250.0 0.1 6.0}]]
            }
        }
    }
    rounded [fit::linear $points 8.0 0.8 0.4 6.0] 2
} -result {0.50 -0.02 250.00 0.10}

test fit-4 "threshold by peak transconductance on ideal linear curves: vt = 0.6 + 0.015/L" -body {
    set rows {}
    for {set step 0} {$step <= 180} {incr step} {
        set gate [expr {$step * 0.01}]
        set row [list $gate $gate 0.0 0.05]
        foreach length {0.15 0.5 2.0} {
            set overdrive [expr {$gate - 0.6 - 0.015 / $length}]
            lappend row [expr {$overdrive > 0.025 ? 1e-4 * ($overdrive - 0.025) * 0.05 / $length : 0.0}]
        }
        lappend rows $row
    }
    lassign [fit::threshold_line [list {v-sweep v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)} $rows] {0.15 0.5 2.0}] line thresholds
    concat [rounded $line] [rounded $thresholds]
} -result {0.6000 0.0150 0.7000 0.6300 0.6075}

test fit-10 "a table with other columns, or a current that does not flow, fails" -body {
    set good [list {v-sweep v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)} {{1.8 1.8 0 1.8 1e-4 5e-5 1e-5} {1.7 1.7 0 1.8 9e-5 4e-5 9e-6}}]
    set points [fit::points $good {0.15 0.5 2.0} 0.42]
    set swapped [lreplace $good 0 0 {v-sweep v(gp) v(dp) v(vdd) i(vp1) i(vp2) i(vp3)}]
    set dead [lreplace $good 1 1 {{1.8 1.8 0 1.8 1e-4 0 1e-5} {1.7 1.7 0 1.8 9e-5 4e-5 9e-6}}]
    list [llength $points] [rounded [lindex $points 0]] [catch {fit::points $swapped {0.15 0.5 2.0} 0.42}] \
        [catch {fit::points $dead {0.15 0.5 2.0} 0.42}] [rounded [lindex [fit::points $swapped {0.15 0.5 2.0} 0.42 pfet] 0]]
} -result {6 {1.8000 1.8000 0.0000 0.1500 0.4200 100.0000} 1 1 {0.0000 1.8000 0.0000 0.1500 0.4200 100.0000}}

test fit-6 "a corner parameter of the kit's file with corner_factor 1, and a missing one fails" -body {
    set path [write_case fit_parameters.spice ".param sw_nsd_pw_cj = {0.00135+corner_factor*0.00027} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"]
    list [format %.5f [fit::kit_parameter $path sw_nsd_pw_cj]] [catch {fit::kit_parameter $path sw_psd_nw_cj}]
} -result {0.00162 1}

test fit-7 "a sweep table with a garbled number or a short row fails" -body {
    set good "v-sweep a b\n1 2 3\n2 3 4\n"
    set rows [lindex [fit::read_table [write_case fit_good.dat $good]] 1]
    list [llength $rows] [catch {fit::read_table [write_case fit_text.dat "v-sweep a b\n1 2 3\n2 x 4\n"]}] \
        [catch {fit::read_table [write_case fit_short.dat "v-sweep a b\n1 2 3\n2 3\n"]}] \
        [catch {fit::read_table [file join $cases fit_no_such.dat]}]
} -result {2 1 1 1}

test fit-8 "the generated block replaces everything from its marker line, and a file without one fails" -body {
    set path [write_case fit_params.tcl "set a 1\n$fit::marker\ncorner old {}\n"]
    fit::write_block $path [list $fit::marker "corner new {}"]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [expr {$text eq "set a 1\n$fit::marker\ncorner new {}\n"}] \
        [catch {fit::write_block [write_case fit_no_marker.tcl "set a 1\n"] {}}]
} -result {1 1}

test fit-9 "a value missing from a run's printout fails" -body {
    set values [fit::printed "i(vshort) = -1.2e-04\nv(q_short) = 1.5e-01\n" {i(vshort) v(q_short)}]
    list $values [catch {fit::printed "i(vshort) = -1.2e-04\n" {i(vshort) i(vlong)}} message] $message
} -result {{i(vshort) -1.2e-04 v(q_short) 1.5e-01} 1 {fit: the run printed no i(vlong)}}

# inputs that must fail

test size-bad-1 "a missing parameter file fails" -body {
    lassign [run_script size.tcl [file join $cases size_no_such_file.tcl]] status output
    list $status [string match "size: parameter file * not found" $output]
} -result {1 1}

test size-bad-2 "a garbled parameter file fails" -body {
    set path [write_case size_garbled.tcl "[string range $small 0 400]\ncorner tt \{vdd 1.0 nfet_vt"]
    lassign [run_script size.tcl $path] status output
    list $status [string match "size: *size_garbled.tcl: *" $output] [regexp {CR =} $output]
} -result {1 1 0}

test size-bad-3 "a parameter left out fails" -body {
    set path [write_case size_short.tcl [string map {"set code_split_min 0.045\n" ""} $small]]
    lassign [run_script size.tcl $path] status output
    list $status $output
} -result [list 1 "size: [file join $cases size_short.tcl]: no value for code_split_min"]

test size-bad-4 "a value that is not a number fails" -body {
    set path [write_case size_text.tcl [string map {"set bitline_run 2.0" "set bitline_run 2.0um"} $small]]
    lassign [run_script size.tcl $path] status output
    list $status [string match "*bitline_run: '2.0um' is not a number" $output]
} -result {1 1}

test size-bad-5 "a misspelt parameter fails" -body {
    set path [write_case size_spelling.tcl [string map {"set grid 0.01" "set grid 0.01\nset gird 0.01"} $small]]
    lassign [run_script size.tcl $path] status output
    list $status [string match "*unknown parameter gird" $output]
} -result {1 1}

test size-bad-6 "a corner without a constant fails" -body {
    set path [write_case size_corner.tcl [string map {" pfet_ecrit 2.0" ""} $small]]
    lassign [run_script size.tcl $path] status output
    list $status [string match "*corner tt: no value for pfet_ecrit" $output]
} -result {1 1}

test size-bad-7 "a zero where the rule divides fails, and a negative value where only a slope may be negative" -body {
    lassign [run_script size.tcl [write_case size_zero.tcl [string map {"tap_step tt 50" "tap_step tt 0"} $small]]] status output
    lassign [run_script size.tcl [write_case size_negative.tcl [string map {"nfet_vsat 100" "nfet_vsat -100"} $small]]] \
        negative_status negative_output
    lassign [run_script size.tcl [write_case size_slope.tcl [string map {"nfet_vt_length 0 " "nfet_vt_length -0.01 "} $small]]] \
        slope_status
    list $status [string match "*tap_step tt: 0 is out of range" $output] $negative_status \
        [string match "*nfet_vsat: -100 is out of range" $negative_output] $slope_status
} -result {1 1 1 1 0}

test size-bad-8 "a corner without a tap step, or a tap step without a corner, fails" -body {
    lassign [run_script size.tcl [write_case size_no_tap.tcl [string map {"tap_step tt 50" ""} $small]]] status output
    lassign [run_script size.tcl [write_case size_stray_tap.tcl [string map {"tap_step tt 50" "tap_step tt 50\ntap_step nokit 50"} $small]]] \
        stray_status stray_output
    list $status [string match "*corner tt: no tap_step" $output] $stray_status \
        [string match "*tap_step nokit: no such corner" $stray_output]
} -result {1 1 1 1}

test size-bad-9 "a junction card without a key fails" -body {
    set path [write_case size_junction.tcl [string map {"area 0.5 sidewall 0.1" "area 0.5"} $small]]
    lassign [run_script size.tcl $path] status output
    list $status [string match "*pfet_junction: no value for sidewall" $output]
} -result {1 1}

test size-bad-10 "a schematic that is not there fails" -body {
    lassign [run_script size.tcl [file join $cases size_small.tcl] [file join $cases size_no_such.sch]] status output
    list $status [string match "*schematic * not found" $output]
} -result {1 1}

# the drawn column's wiring
test size-extracted-1 "wiring sums each net's own and coupling capacitors, names in any case, continuation lines joined" -body {
    set path [write_case size_extracted.spice "* made-up extraction\n.subckt column BL BLB WL15 VSS\nC1 BL VSS 1.5e-15\nCw2 bl BLB 0.25f\nC3 WL15\n+ VSS 2e-15\nC4 SO VSS 3e-15\nM1 BL WL15 x VSS nfet w=1 l=1\n.ends\n"]
    set sums [size::extracted_wiring $path {BL BLB WL15 SO}]
    lmap net {bl blb wl15 so} {format %.3f [dict get $sums $net]}
} -result {1.750 0.250 2.000 3.000}

test size-extracted-2 "a missing net, a garbled capacitor card and a missing file fail" -body {
    set good "* made-up extraction\nC1 BL VSS 1e-15\n"
    set missing_net [catch {size::extracted_wiring [write_case size_extracted_nonet.spice $good] {BL BLB}} m1]
    set garbled [catch {size::extracted_wiring [write_case size_extracted_garbled.spice "$good\nC2 BLB VSS big\n"] {BL BLB}} m2]
    set missing_file [catch {size::extracted_wiring [file join $case::folder no_such_extraction.spice] {BL}} m3]
    list $missing_net [string match "*no capacitance on BLB*" $m1] $garbled [string match "*does not read*" $m2] \
        $missing_file [string match "*can't read*" $m3]
} -result {1 1 1 1 1 1}

test size-extracted-3 "the report sets the drawn wire in place of the hand wire term" -body {
    set params [size::load $kit_path]
    set result [size::derive $params]
    set text [size::report $params $result $kit_path [dict create bitline_terms 20.0 wordline_terms 30.0]]
    set hand 0
    foreach {label value note} [dict get $result bitline_terms] {set hand [expr {$hand + $value}]}
    foreach {label value note} [dict get $result bitline_terms] {if {$label eq "bitline wire"} {set wire $value}}
    regexp {C_bit += [0-9.]+ fF by hand at tt; extracted: ([0-9.]+) fF} $text -> shown
    expr {abs($shown - ($hand - $wire + 20.0)) < 0.06}
} -result 1

cleanupTests
