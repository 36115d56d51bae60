package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts snm.tcl]
source [file join $root tests write_case.tcl]

# ideal inverters: a step at the threshold from vdd to a low level, and a linear one of gain 2
proc step {vdd threshold low x} {
    expr {$x < $threshold ? $vdd : $low}
}
proc linear {vdd x} {
    expr {min($vdd, max(0.0, $vdd - 2.0 * ($x - $vdd / 4.0)))}
}

# one run folder (a folder of tests/cases) as the deck writes it: q forced (qb columns) and qb
# forced (q columns)
proc write_folder {folder cells {step_size 0.1} {vdd 1.8}} {
    set count [expr {int(round($vdd / $step_size))}]
    foreach {file node} {butterfly_q.dat qb butterfly_qb.dat q} {
        set header [list v-sweep]
        foreach {name shapes} $cells {
            lappend header "v($name.$node)"
        }
        set text "[join $header " "]\n"
        for {set i 0} {$i <= $count} {incr i} {
            set x [expr {$i * $step_size}]
            set row [list [format %.6e $x]]
            foreach {name shapes} $cells {
                # shapes: {inverter driving qb} {inverter driving q}
                set shape [lindex $shapes [expr {$node eq "qb" ? 0 : 1}]]
                lappend row [format %.9e [{*}$shape $x]]
            }
            append text "[join $row " "]\n"
        }
        write_case [file tail $folder]/$file $text
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc run_script {args} {
    set command [list [info nameofexecutable] [file join $::root scripts snm.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

test snm-steps-1 "step inverters: lobes 0.7 and 0.6 by hand, the smaller taken" -body {
    # inverter 2 (qb from q): step at 0.9 V down to 0.1 V; inverter 1 (q from qb): 0.7 V, 0.2 V
    set result [snm::butterfly {0 0.9 0.9 1.8} {1.8 1.8 0.1 0.1} {1.8 1.8 0.2 0.2} {0 0.7 0.7 1.8}]
    lmap value $result {format %.6f $value}
} -result {0.700000 0.600000 0.600000}

test snm-steps-2 "inverters swapped: the smaller lobe is now the other one" -body {
    set result [snm::butterfly {0 0.7 0.7 1.8} {1.8 1.8 0.2 0.2} {1.8 1.8 0.1 0.1} {0 0.9 0.9 1.8}]
    lmap value $result {format %.6f $value}
} -result {0.600000 0.700000 0.600000}

test snm-linear-1 "gain-2 inverters at 1.8 V: both lobes vdd/4 by hand" -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 360} {incr i} {
        lappend xs [expr {$i * 0.005}]
        lappend ys [linear 1.8 [expr {$i * 0.005}]]
    }
    set result [snm::butterfly $xs $ys $ys $xs]
    lmap value $result {format %.6f $value}
} -result {0.450000 0.450000 0.450000}

test snm-files-1 "two cells from the deck's files: least and mean" -setup {
    set folder [file join $cases snm_pair]
    file delete -force $folder
    write_folder $folder {
        x0 {{step 1.8 0.9 0.1} {step 1.8 0.7 0.2}}
        x1 {{linear 1.8} {linear 1.8}}
    } 0.01
} -body {
    # a sampled step leans over one sweep step, so the steps' 0.6 V may come out up to 10 mV low
    set margins [snm::cells $folder]
    list [near [dict get $margins x0] 0.595 0.005] [near [dict get $margins x1] 0.45 1e-6]
} -result {1 1}

test snm-files-2 "the script prints the least cell, whichever column it is in" -setup {
    set first [file join $cases snm_order_a]
    set second [file join $cases snm_order_b]
    file delete -force $first $second
    write_folder $first {
        x0 {{linear 1.8} {linear 1.8}}
        x1 {{step 1.8 0.9 0.1} {step 1.8 0.7 0.2}}
    } 0.01
    write_folder $second {
        x0 {{step 1.8 0.7 0.2} {step 1.8 0.9 0.1}}
        x1 {{linear 1.8} {linear 1.8}}
    } 0.01
} -body {
    set figures {}
    foreach folder [list $first $second] {
        lassign [run_script $folder] status output
        regexp {read_snm_mv = ([0-9.]+)} $output -> least
        regexp {read_snm_mean_mv = ([0-9.]+)} $output -> mean
        lappend figures $status [format %.0f $least] [near $mean 522.5 2.5]
    }
    set figures
} -result {0 450 1 0 450 1}

test snm-files-3 "run folder from SIGNOFF_DIR" -setup {
    set folder [file join $cases snm_pair]
} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    lassign [run_script] status output
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status [regexp {read_snm_mv = 450\.00} $output]
} -result {0 1}

test snm-bad-1 "missing folder fails" -body {
    lassign [run_script [file join $cases snm_nothing_here]] status output
    list $status [string match "snm: cannot read*" $output] [regexp read_snm_mv $output]
} -result {1 1 0}

test snm-bad-2 "a field that is not a number fails" -setup {
    set folder [file join $cases snm_text]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    set path [file join $folder butterfly_qb.dat]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\n(\S+) \S+\n} $text "\n\\1 1.2O0e+00\n"]
    close $channel
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*is not a number*" $output]
} -result {1 1}

test snm-bad-3 "a short row fails" -setup {
    set folder [file join $cases snm_short]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}} x1 {{linear 1.8} {linear 1.8}}}
    set channel [open [file join $folder butterfly_q.dat] a]
    puts $channel "1.9 0.1"
    close $channel
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*has 2 fields, the header 3*" $output]
} -result {1 1}

test snm-bad-4 "a nan fails" -setup {
    set folder [file join $cases snm_nan]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    set channel [open [file join $folder butterfly_q.dat] a]
    puts $channel "1.9 nan"
    close $channel
} -body {
    catch {snm::cells $folder} message
    string match "*is not a number*" $message
} -result 1

test snm-bad-5 "columns of the wrong node fail" -setup {
    set folder [file join $cases snm_node]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    file copy -force [file join $folder butterfly_qb.dat] [file join $folder butterfly_q.dat]
} -body {
    catch {snm::cells $folder} message
    set message
} -result {snm: column 'v(x0.q)' is not a qb node}

test snm-bad-6 "sweeps that name different cells fail" -setup {
    set folder [file join $cases snm_cells]
    set other [file join $cases snm_cells_other]
    file delete -force $folder $other
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    write_folder $other {x5 {{linear 1.8} {linear 1.8}}}
    file copy -force [file join $other butterfly_qb.dat] [file join $folder butterfly_qb.dat]
    file delete -force $other
} -body {
    catch {snm::cells $folder} message
    set message
} -result {snm: the two sweeps name different cells}

test snm-bad-9 "a sweep cut short fails" -setup {
    set folder [file join $cases snm_cut]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    set path [file join $folder butterfly_qb.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-3] \n]
    close $channel
} -body {
    catch {snm::cells $folder} message
    set message
} -result {snm: the two sweeps cover different ranges}

test snm-bad-7 "a header with no rows fails" -setup {
    set folder [file join $cases snm_empty]
    file delete -force $folder
    write_folder $folder {x0 {{linear 1.8} {linear 1.8}}}
    set channel [open [file join $folder butterfly_q.dat] w]
    puts $channel "v-sweep v(x0.qb)"
    close $channel
} -body {
    catch {snm::cells $folder} message
    string match "*holds no sweep" $message
} -result 1

test snm-bad-8 "a curve that does not invert fails" -body {
    catch {snm::butterfly {0 0.9 1.8} {0 0.9 1.8} {1.8 0.9 0} {0 0.9 1.8}} message
    set message
} -result {snm: curve is not inverting (not single-valued in rotated axes)}

cleanupTests
