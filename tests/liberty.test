# scripts/liberty.tcl: table look-up, arc choice, corner to library, and refusal of bad input
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts liberty.tcl]
set cases [file join $root tests cases]
source [file join $root tests write_case.tcl]

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# c1 A->Y: rise rows by slew 0.1, 0.3 ns, columns by load 1, 11 fF
set lib_head {
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  /* a comment \{ with an open brace */
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (d2t) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
}
set small [write_case small.lib "library (small) {$lib_head
  cell (c1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : \"A\";
        cell_rise (d2) {
          index_1 (\"0.1, 0.3\");
          index_2 (\"0.001, 0.011\");
          values (\"0.20, 0.40\", \\
                  \"0.30, 0.70\");
        }
        cell_fall (d2) {
          index_1 (\"0.1, 0.3\");
          index_2 (\"0.001, 0.011\");
          values (\"0.10, 0.12\", \\
                  \"0.16, 0.20\");
        }
      }
      timing () {
        related_pin : \"B\";
        cell_rise (d2) {
          index_1 (\"0.1, 0.3\");
          index_2 (\"0.001, 0.011\");
          values (\"0.90, 0.90\", \"0.90, 0.90\");
        }
      }
    }
  }
  cell (c2) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : \"A\";
        cell_rise (d2t) {
          index_1 (\"0.001, 0.011\");
          index_2 (\"0.1, 0.3\");
          values (\"0.20, 0.30\", \"0.40, 0.70\");
        }
      }
    }
  }
  cell (c3) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : \"A\";
        cell_rise (d2) {
          index_1 (\"0.1, 0.3\");
          index_2 (\"0.001, 0.011\");
          values (\"0.10, 0.10\", \"0.10, 0.10\");
        }
        cell_fall (d2) {
          index_1 (\"0.1, 0.3\");
          index_2 (\"0.001, 0.011\");
          values (\"0.20, 0.20\", \"0.20, 0.20\");
        }
      }
    }
  }
}
"]

# the same c1 in picoseconds and femtofarads
set small_ps [write_case small_ps.lib [string map {
    {"1ns"} {"1ps"} {(1.0, "pf")} {(1.0, "ff")}
    {"0.1, 0.3"} {"100, 300"} {"0.001, 0.011"} {"1, 11"}
    {"0.20, 0.40"} {"200, 400"} {"0.30, 0.70"} {"300, 700"}
    {"0.10, 0.12"} {"100, 120"} {"0.16, 0.20"} {"160, 200"}} [case_text $small]]]

# garbled copies of c1
proc garble {name from to} {
    set t [case_text $::small]
    set i [string first $from $t]
    if {$i < 0} {
        error "garble: $from not in small.lib"
    }
    write_case $name [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
}
set short_row [garble short_row.lib {"0.30, 0.70"} {"0.30"}]
set bad_number [garble bad_number.lib {"0.30, 0.70"} {"0.30, 0.7q"}]
set stray [garble stray.lib {related_pin : "A";} {related_pin : "A"; @@ ^^}]
set backslash [garble backslash.lib {related_pin : "A";} {related_pin : "A"; \ x}]
set no_unit [garble no_unit.lib {time_unit : "1ns";} {}]
set unclosed [write_case unclosed.lib "library (small) {$lib_head\n  cell (c1) {\n    pin (Y) {\n"]
set no_values [garble no_values.lib "values (\"0.10, 0.12\", \\\n                  \"0.16, 0.20\");" {}]

set kit [liberty::corner_lib tt 1.8 25]
set dff sky130_fd_sc_hd__dfxtp_1

# ---- known answers on the small library (checked by hand) ----

test liberty-1.1 {grid point, rise} {
    near [liberty::arc $small c1 Y A cell_rise 0.3e-9 1e-15] 3e-10 1e-16
} 1

test liberty-1.2 {grid point, fall} {
    near [liberty::arc $small c1 Y A cell_fall 0.3e-9 1e-15] 1.6e-10 1e-16
} 1

test liberty-1.3 {midpoint is the mean of four corners, rise} {
    near [liberty::arc $small c1 Y A cell_rise 0.2e-9 6e-15] 4.0e-10 1e-16
} 1

test liberty-1.4 {midpoint, fall} {
    near [liberty::arc $small c1 Y A cell_fall 0.2e-9 6e-15] 1.45e-10 1e-16
} 1

test liberty-1.5 {3/4 along slew, 1/4 along load: 0.3625 ns (axes swapped give 0.4125)} {
    near [liberty::arc $small c1 Y A cell_rise 0.25e-9 3.5e-15] 3.625e-10 1e-16
} 1

test liberty-1.6 {the same point, fall: 0.15375 ns} {
    near [liberty::arc $small c1 Y A cell_fall 0.25e-9 3.5e-15] 1.5375e-10 1e-16
} 1

test liberty-1.7 {template with load first: same answer} {
    near [liberty::arc $small c2 Y A cell_rise 0.25e-9 3.5e-15] 3.625e-10 1e-16
} 1

test liberty-1.8 {related pin picks the arc} {
    near [liberty::arc $small c1 Y B cell_rise 0.25e-9 3.5e-15] 9e-10 1e-16
} 1

test liberty-1.9 {worst takes rise where rise is larger} {
    near [liberty::worst $small c1 Y A {cell_rise cell_fall} 0.25e-9 3.5e-15] 3.625e-10 1e-16
} 1

test liberty-1.10 {worst takes fall where fall is larger} {
    near [liberty::worst $small c3 Y A {cell_rise cell_fall} 0.2e-9 5e-15] 2e-10 1e-16
} 1

test liberty-1.11 {units: the library in ps and fF gives the same seconds} {
    near [liberty::arc $small_ps c1 Y A cell_rise 0.25e-9 3.5e-15] 3.625e-10 1e-16
} 1

# ---- the kit's dfxtp_1 at tt (tt_025C_1v80), by hand from its tables ----

test liberty-2.1 {kit grid point 0.1224740 ns, 0.0090016 pF, rise 0.3697138 ns} {
    near [liberty::arc $kit $dff Q CLK cell_rise 0.1224740e-9 0.0090016200e-12] 0.3697138e-9 1e-15
} 1

test liberty-2.2 {kit grid point, fall 0.3455267 ns} {
    near [liberty::arc $kit $dff Q CLK cell_fall 0.1224740e-9 0.0090016200e-12] 0.3455267e-9 1e-15
} 1

test liberty-2.3 {kit 0.1 ns, 5 fF, rise 0.33495 ns} {
    near [liberty::arc $kit $dff Q CLK cell_rise 0.1e-9 5e-15] 0.33495e-9 2e-14
} 1

test liberty-2.4 {kit 0.1 ns, 5 fF, fall 0.32091 ns} {
    near [liberty::arc $kit $dff Q CLK cell_fall 0.1e-9 5e-15] 0.32091e-9 2e-14
} 1

test liberty-2.5 {clk2q is the larger, rise} {
    near [liberty::clk2q $kit] 0.33495e-9 2e-14
} 1

test liberty-2.6 {command line, corner from the environment} {
    exec env SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        [info nameofexecutable] [file join $root scripts liberty.tcl] clk2q
} 3.3495e-10

# ---- corner to library ----

foreach {n corner lib} {
    1 {tt 1.8 25}    tt_025C_1v80
    2 {ss 1.62 -40}  ss_n40C_1v60
    3 {ff 1.98 85}   ff_100C_1v95
    4 {sf 1.62 -40}  ss_n40C_1v60
    5 {fs 1.62 85}   ss_100C_1v60
    6 {tt 1.8 85}    tt_100C_1v80
    7 {ff 1.98 -40}  ff_n40C_1v95
    8 {ss 1.62 85}   ss_100C_1v60
} {
    test liberty-3.$n "corner $corner" {
        file tail [liberty::corner_lib {*}$corner]
    } sky130_fd_sc_hd__$lib.lib
}

test liberty-3.9 {unknown process} -body {
    liberty::corner_lib nokit 1.8 25
} -returnCodes error -match glob -result {*unknown process nokit*}

test liberty-3.10 {no library in the folder} -body {
    liberty::corner_lib tt 1.8 25 $cases
} -returnCodes error -match glob -result {*no tt library*}

test liberty-3.11 {command line without a corner fails} -body {
    exec env -u SIGNOFF_PROCESS -u SIGNOFF_VDD -u SIGNOFF_TEMP \
        [info nameofexecutable] [file join $root scripts liberty.tcl] clk2q
} -returnCodes error -match glob -result {*SIGNOFF_PROCESS is not set*}

# ---- bad input fails ----

test liberty-4.1 {missing file} -body {
    liberty::arc [file join $cases nofile.lib] c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no file*}

test liberty-4.2 {missing cell} -body {
    liberty::arc $small c9 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no cell c9*}

test liberty-4.3 {missing pin} -body {
    liberty::arc $small c1 Z A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no pin Z*}

test liberty-4.4 {missing related pin} -body {
    liberty::arc $small c1 Y C cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no cell_rise arc C -> Y*}

test liberty-4.5 {missing table kind} -body {
    liberty::arc $small c1 Y B cell_fall 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no cell_fall arc B -> Y*}

test liberty-4.6 {a short row} -body {
    liberty::arc $short_row c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*row of 1 values for 2*}

test liberty-4.7 {a value that is no number} -body {
    liberty::arc $bad_number c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*"0.7q", not a number*}

test liberty-4.8 {stray words} -body {
    liberty::arc $stray c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*unexpected "@@"*}

test liberty-4.9 {a stray backslash} -body {
    liberty::arc $backslash c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*garbled*}

test liberty-4.10 {no time unit} -body {
    liberty::arc $no_unit c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no time_unit*}

test liberty-4.11 {unclosed group} -body {
    liberty::arc $unclosed c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*unbalanced*}

test liberty-4.12 {table without values} -body {
    liberty::arc $no_values c1 Y A cell_fall 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no values*}

test liberty-4.13 {slew outside the table} -body {
    liberty::arc $small c1 Y A cell_rise 0.5e-9 5e-15
} -returnCodes error -match glob -result {*outside the table*}

test liberty-4.14 {load outside the table} -body {
    liberty::arc $small c1 Y A cell_rise 0.2e-9 20e-15
} -returnCodes error -match glob -result {*outside the table*}

test liberty-4.15 {unknown table kind} -body {
    liberty::arc $small c1 Y A cell_middle 0.2e-9 5e-15
} -returnCodes error -match glob -result {*unknown table kind*}

test liberty-4.16 {command line with a missing file exits non-zero} -body {
    exec [info nameofexecutable] [file join $root scripts liberty.tcl] arc \
        [file join $cases nofile.lib] c1 Y A cell_rise 0.2e-9 5e-15
} -returnCodes error -match glob -result {*no file*}

cleanupTests
