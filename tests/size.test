package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts size.tcl]

# a made-up process with round numbers and no mismatch to speak of, so every figure is a few
# lines of hand arithmetic (see each test)
set small {
set rows 4
set columns 2
set width_min 0.5
set length_min 0.1
set grid 0.05
set contacted_diffusion 0.3
set nfet_avt 1e-6
set nfet_geometry {0 1 0 1 0 1}
set pfet_avt 1e-6
set allowance_sigmas 3
set junction_area 1.0
set junction_sidewall 0.1
set junction_gate_edge 0.2
set junction_area_grading 0
set junction_area_potential 1.0
set junction_gate_edge_grading 0
set junction_gate_edge_potential 1.0
set gate_overlap 0.3
set oxide_thickness 4.0
set bitline_pitch 2.0
set wordline_pitch 3.0
set wire_capacitance 0.1
set bitline_periphery 1.0
set wordline_periphery 0.5
set pass_width 1.0
set pass_allowance_max 1.0
set pull_down_length 0.1
set pull_up_width 0.5
set read_rise_fraction 0.1
set write_level 0.1
set read_split 0.2
set read_time 0.5
set surface_potential 0.8
corner tt {vdd 1.0 pass_vt 0.2 pass_klin 100 pass_ksat 100 body 0 pull_down_vt 0.2 pull_down_klin 100 pull_up_vt 0.4 pull_up_ksat 200}
}

proc write_case {name text} {
    file mkdir $::cases
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_size {path} {
    set command [list [info nameofexecutable] [file join $::root scripts size.tcl] $path]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

set small_path [write_case size_small.tcl $small]
set small_result [size::derive [size::load $small_path]]

test size-small-1 "pass gate at the minimum length when the allowance is loose" -body {
    rounded [lrange [dict get $small_result pass] 0 1]
} -result {1.0000 0.1000}

test size-small-2 "cell ratio: 0.5*100*0.7^2 / (100*(0.8*0.1 - 0.005)) = 3.2667, pull-down 3.30 um on the grid" -body {
    rounded [list [dict get $small_result cell_ratio_needed] {*}[lrange [dict get $small_result pull_down] 0 1] [dict get $small_result cell_ratio]]
} -result {3.2667 3.3000 0.1000 3.3000}

test size-small-3 "pull-up ratio: 100*(0.7*0.1 - 0.005) / (0.5*200*0.6^2) = 0.1806, pull-up 0.30 um long" -body {
    rounded [list [dict get $small_result pull_up_ratio_allowed] {*}[lrange [dict get $small_result pull_up] 0 1] [dict get $small_result pull_up_ratio]]
} -result {0.1806 0.5000 0.3000 0.1667}

test size-small-4 "C_bit = 4 x (0.3 + 0.16 + 0.2 + 0.3) + 0.8 + 1 = 5.64 fF; C_word = 4 x 1.4633 + 0.6 + 0.5" -body {
    rounded [list [dict get $small_result drain] [dict get $small_result bitline] [dict get $small_result gate] [dict get $small_result wordline]]
} -result {0.9600 5.6400 1.4633 6.9531}

test size-small-5 "current needed 5.64 fF x 0.2 V / 0.5 ns; cell current 500 x (0.8 - 0.099170)^2" -body {
    rounded [list [dict get $small_result required] {*}[dict get $small_result currents tt]]
} -result {2.2560 245.5814 245.5814}

test size-small-6 "the pass gate grows until 3 sigma is within the allowance: 3/sqrt(L) mV <= 6.1 mV" -body {
    set text [string map {"set nfet_avt 1e-6" "set nfet_avt 1.0" "set pass_allowance_max 1.0" "set pass_allowance_max 0.0061"} $small]
    set result [size::derive [size::load [write_case size_mismatch.tcl $text]]]
    rounded [lrange [dict get $result pass] 1 2]
} -result {0.2500 0.0020}

test size-small-7 "allowance against the cell: 10 mV sigmas, 3.7007 and 0.1120 by hand" -body {
    set params [size::load $small_path]
    set corner [dict get $params corners tt]
    dict set corner name tt
    rounded [list [size::cell_ratio $params $corner 0.1 0.01 0.01] \
        [size::pull_up_ratio $params $corner 0.01 0.01 0.01]]
} -result {3.7007 0.1120}

test size-kit-1 "the kit's nfet and pfet mismatch at known geometries" -body {
    set params [size::load [file join $root params sky130.tcl]]
    rounded [list [expr {1e3 * [size::nfet_sigma $params 0.42 0.15]}] \
        [expr {1e3 * [size::nfet_sigma $params 1.0 0.15]}] \
        [expr {1e3 * [size::pfet_sigma $params 0.42 0.4]}]]
} -result {55.4463 20.4128 14.2872}

test size-kit-2 "printed sizes equal the schematic's, with junctions by the layout rule" -body {
    lassign [run_size [file join $root params sky130.tcl]] status output
    set printed [dict create]
    foreach {key label} {pass pass_gate pull_down pull_down pull_up pull_up} {
        regexp "\n$label +(\[0-9.\]+) +(\[0-9.\]+)" $output -> width length
        dict set printed $key [list $width $length]
    }
    set channel [open [file join $root cells bitcell.sch] r]
    set schematic [read $channel]
    close $channel
    set mismatches {}
    foreach {device key} {MPG1 pass MPG2 pass MPD1 pull_down MPD2 pull_down MPU1 pull_up MPU2 pull_up} {
        if {![regexp "name=$device W=(\[0-9.\]+) L=(\[0-9.\]+) \[^\n\]*\nad=(\\S+) as=(\\S+) pd=(\\S+) ps=(\\S+)" \
                $schematic -> width length ad as pd ps]} {
            lappend mismatches "$device missing"
            continue
        }
        lassign [dict get $printed $key] printed_width printed_length
        if {abs($width - $printed_width) > 1e-6 || abs($length - $printed_length) > 1e-6} {
            lappend mismatches "$device $width/$length, printed $printed_width/$printed_length"
        }
        foreach area [list $ad $as] perimeter [list $pd $ps] {
            if {abs($area - $width * 0.29) > 1e-4 || abs($perimeter - 2 * ($width + 0.29)) > 1e-4} {
                lappend mismatches "$device junction $area $perimeter"
            }
        }
    }
    list $status $mismatches
} -result {0 {}}

test size-kit-3 "both capacitances say they are not extracted yet" -body {
    lassign [run_size [file join $root params sky130.tcl]] status output
    list [regexp {C_bit += [0-9.]+ fF by hand.*extracted: not drawn yet} $output] \
        [regexp {C_word += [0-9.]+ fF by hand.*extracted: not drawn yet} $output]
} -result {1 1}

test size-bad-1 "a missing parameter file fails" -body {
    lassign [run_size [file join $cases size_no_such_file.tcl]] status output
    list $status [string match "size: parameter file * not found" $output]
} -result {1 1}

test size-bad-2 "a garbled parameter file fails" -body {
    set path [write_case size_garbled.tcl "[string range $small 0 400]\ncorner tt \{vdd 1.0 pass_vt"]
    lassign [run_size $path] status output
    list $status [string match "size: *size_garbled.tcl: *" $output] [regexp {CR =} $output]
} -result {1 1 0}

test size-bad-3 "a parameter left out fails" -body {
    set path [write_case size_short.tcl [string map {"set write_level 0.1\n" ""} $small]]
    lassign [run_size $path] status output
    list $status $output
} -result [list 1 "size: [file join $cases size_short.tcl]: no value for write_level"]

test size-bad-4 "a value that is not a number fails" -body {
    set path [write_case size_text.tcl [string map {"set read_time 0.5" "set read_time 0.5ns"} $small]]
    lassign [run_size $path] status output
    list $status [string match "*read_time: '0.5ns' is not a number" $output]
} -result {1 1}

test size-bad-5 "a misspelt parameter fails" -body {
    set path [write_case size_spelling.tcl [string map {"set grid 0.05" "set grid 0.05\nset gird 0.05"} $small]]
    lassign [run_size $path] status output
    list $status [string match "*unknown parameter gird" $output]
} -result {1 1}

test size-bad-6 "a corner without a constant fails" -body {
    set path [write_case size_corner.tcl [string map {" pull_up_ksat 200" ""} $small]]
    lassign [run_size $path] status output
    list $status [string match "*corner tt: no value for pull_up_ksat" $output]
} -result {1 1}

test size-bad-7 "a zero where the rule divides fails" -body {
    set path [write_case size_zero.tcl [string map {"set read_time 0.5" "set read_time 0"} $small]]
    lassign [run_size $path] status output
    list $status [string match "*read_time: 0 is out of range" $output]
} -result {1 1}

cleanupTests
