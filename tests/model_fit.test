package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_fit.tcl]

proc round3 {list} {
    return [lmap x $list {format %.3g $x}]
}

# samples of a + b t at t = 0..n-1
proc ramp {a b n} {
    set times {}
    set values {}
    for {set i 0} {$i < $n} {incr i} {
        lappend times $i
        lappend values [expr {$a + $b * $i}]
    }
    return [list $times $values]
}

test model-1.1 {line through a ramp, only samples in the band} -body {
    lassign [ramp -2.0 0.5 40] times values
    # a sample far off the line, outside the band, must not count
    lset values 0 100.0
    round3 [model::line_fit $times $values 0 10]
} -result {0.5 -2}

test model-1.2 {a falling ramp gives a negative slope} -body {
    lassign [ramp 10.0 -0.25 40] times values
    round3 [model::line_fit $times $values -100 100]
} -result {-0.25 10}

test model-1.3 {too few samples in the band fail} -body {
    lassign [ramp 0.0 1.0 10] times values
    model::line_fit $times $values 2.5 4.5
} -returnCodes error -match glob -result {*2 samples between*}

test model-1.4 {a sample that is not a number fails} -body {
    model::line_fit {0 1 2 3} {0 1 x 3} -1 10
} -returnCodes error -match glob -result {*not a number*}

# a ramp through a lag of 80 ps settling at 0.7 of it: the exact response
proc lagged {k tau slope times} {
    lmap t $times {expr {$k * $slope * ($t - $tau * (1 - exp(-$t / $tau)))}}
}

test model-2.1 {lag of a ramp: k and tau back} -body {
    set times {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    set drive [lmap t $times {expr {1e9 * $t}}]
    set response [lagged 0.7 80e-12 1e9 $times]
    lassign [model::lag_fit $times $drive $response 0 1 ] k tau
    list [format %.3f $k] [format %.0f [expr {$tau * 1e12}]]
} -result {0.700 80}

test model-2.2 {a short lag is not taken for a long one} -body {
    set times {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    set drive [lmap t $times {expr {1e9 * $t}}]
    set response [lagged 0.9 20e-12 1e9 $times]
    lassign [model::lag_fit $times $drive $response 0 1] k tau
    list [format %.3f $k] [format %.0f [expr {$tau * 1e12}]]
} -result {0.900 20}

test model-2.3 {no drive fails} -body {
    model::lag_fit {0 1 2 3 4 5} {0 0 0 0 0 0} {0 0 0 0 0 0} 0 10 {1.0 2.0}
} -returnCodes error -match glob -result {*drive is zero*}

test model-2.4 {too short a window fails} -body {
    model::lag_fit {0 1 2 3 4 5} {0 1 2 3 4 5} {0 1 2 3 4 5} 0 2 {1.0}
} -returnCodes error -match glob -result {*too few*}

test model-3.1 {resolve time against the log of the split} -body {
    # t = 150 ps + 30 ps ln(100 mV / dv)
    set splits {10 20 50 100 200}
    set times [lmap dv $splits {expr {150e-12 + 30e-12 * log(100.0 / $dv)}}]
    lassign [model::resolve_fit $splits $times 100.0] t tau
    list [format %.1f [expr {$t * 1e12}]] [format %.1f [expr {$tau * 1e12}]]
} -result {150.0 30.0}

test model-3.2 {a split of zero or below fails} -body {
    model::resolve_fit {10 0 50} {1 2 3} 100.0
} -returnCodes error -match glob -result {*not a positive number*}

test model-3.3 {one resolve time fails} -body {
    model::resolve_fit {10} {1e-10} 100.0
} -returnCodes error -match glob -result {*at least 2*}

test model-4.1 {offset: the least size right in both signs and at every larger one} -body {
    model::offset {0.008 1 -0.008 1 0.004 1 -0.004 1 0.002 1 -0.002 0 0.001 1 -0.001 1}
} -result 0.004

test model-4.2 {offset: the same with the sides swapped} -body {
    model::offset {-0.008 1 0.008 1 -0.004 1 0.004 1 -0.002 1 0.002 0 -0.001 1 0.001 1}
} -result 0.004

test model-4.3 {offset: right everywhere gives the least size tried} -body {
    model::offset {0.002 1 -0.002 1 0.0005 1 -0.0005 1}
} -result 0.0005

test model-4.4 {offset: wrong at the largest size fails} -body {
    model::offset {0.008 0 -0.008 1 0.004 1 -0.004 1}
} -returnCodes error -match glob -result {*largest split*}

test model-4.5 {offset: a size tried in one sign only fails} -body {
    model::offset {0.008 1 -0.008 1 0.004 1}
} -returnCodes error -match glob -result {*both signs*}

test model-4.6 {offset: a garbled outcome fails} -body {
    model::offset {0.008 yes -0.008 1}
} -returnCodes error -match glob -result {*not a signed split*}

test model-5.1 {parameter file} -body {
    model::params_text {i_cell_ua 35.61 k_iso 0.8} "fitted at tt"
} -result "# fitted at tt\ni_cell_ua = 35.61\nk_iso = 0.8\n"

test model-5.2 {a parameter that is not a number fails} -body {
    model::params_text {i_cell_ua nan? } "x"
} -returnCodes error -match glob -result {*i_cell_ua*}

test model-6.1 {error in percent, either side} -body {
    list [model::error_pct 1.1 1.0] [model::error_pct 0.9 1.0] [model::error_pct 2.0 1.0]
} -result {10.000000000000009 9.999999999999998 100.0}

test model-6.2 {nothing to compare with fails} -body {
    model::error_pct 1.0 0
} -returnCodes error -match glob -result {*can't compare*}

test model-7.1 {figures that a bench printed} -body {
    model::figures "ngspice says hello\naccess_error_pct = 0.88914\nfirst_code_error = 0\ndv_mv = 213.1\n"
} -result {access_error_pct 0.88914 first_code_error 0 dv_mv 213.1}

test model-7.2 {no figures fails} -body {
    model::figures "row model_agreement, not measured"
} -returnCodes error -match glob -result {*no figures*}

test model-7.3 {a garbled figure fails} -body {
    model::figures "access_error_pct = 0.8\ndv_mv = lots"
} -returnCodes error -match glob -result {*not name = number*}

test model-7.4 {a figure printed twice fails} -body {
    model::figures "dv_mv = 1\ndv_mv = 2"
} -returnCodes error -match glob -result {*printed twice*}

proc code_lines {skip} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code != $skip} {
            lappend lines "model code $code pass [expr {$code >= 3}] dv_bl_mv [expr {$code * 60.0}] dv_so_mv 1.5 sae_ns 0.9 access_ns 1.3"
        }
    }
    return [join $lines \n]
}

test model-8.1 {the model's codes} -body {
    set table [model::codes "model_first_pass_code = 3\n[code_lines -1]"]
    list [dict size $table] [dict get $table 2 pass] [dict get $table 3 pass] [dict get $table 5 dv_bl_mv]
} -result {16 0 1 300.0}

test model-8.2 {a code missing fails} -body {
    model::codes [code_lines 7]
} -returnCodes error -match glob -result {*no line for code 7*}

test model-8.3 {a code twice fails} -body {
    model::codes "[code_lines -1]\nmodel code 4 pass 1 dv_bl_mv 1 dv_so_mv 1 sae_ns 1 access_ns 1"
} -returnCodes error -match glob -result {*code 4 twice*}

test model-8.4 {a garbled line fails} -body {
    model::codes "[code_lines -1]\nmodel code 4 pass yes"
} -returnCodes error -match glob -result {*can't read*}

cleanupTests
