# scripts/logic_figures.tcl: the figures of the controller's Icarus benches; benches/logic.tcl
# refuses a model without read_path.sv and a missing parameter file
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts logic_figures.tcl]
set out [file join $root build logic-tests]
file delete -force $out
file mkdir $out

set bench {case tt                             table 0000000011111111 first  8 code 10 fail 0 done at edge 25
FAIL [tt] step 4 op 1 at code 8, expected 9
normal calibration (tt): done at edge 25 of budget 32
failures = 12
cases = 50
checks = 7893
logic_bench.sv:754: $finish called at 20437500 (1ps)}

# the error of logic::figures, or "no error"
proc fails {text names} {
    if {[catch {logic::figures $text $names} problem]} {
        return $problem
    }
    return "no error"
}

test figures-1 {known answer, the other lines ignored} {
    logic::figures $bench {failures cases checks}
} {failures 12 cases 50 checks 7893}

test figures-2 {a name left out is not asked for} {
    logic::figures $bench {checks failures}
} {failures 12 checks 7893}

test figures-3 {a figure missing fails} {
    fails [string map {"cases = 50" ""} $bench] {failures cases checks}
} {logic: no cases in the output}

test figures-4 {a garbled value fails} {
    fails [string map {"failures = 12" "failures = 1x2"} $bench] {failures cases}
} {logic: failures is '1x2', not a count}

test figures-5 {a negative or fractional count fails} {
    list [fails [string map {"= 12" "= -1"} $bench] failures] \
        [fails [string map {"= 12" "= 1.5"} $bench] failures] \
        [fails [string map {"= 12" "="} $bench] failures]
} {{logic: failures is '-1', not a count} {logic: failures is '1.5', not a count} {logic: failures is '', not a count}}

test figures-6 {a figure printed twice fails} {
    fails "$bench\nfailures = 0" failures
} {logic: failures is printed twice}

test figures-7 {empty output fails} {
    fails "" reset_unknowns
} {logic: no reset_unknowns in the output}

test other-1 {the lines that are no figure, in order} {
    logic::other_lines "a b\nreset_unknowns = 3\nFAIL x\n"
} {{a b} {FAIL x}}

# the driver with a model folder and a parameter folder of the test's own
proc driver {model params} {
    set status [catch {exec tclsh benches/logic.tcl -model $model -params $params 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

test driver-1 {a model without read_path.sv fails} {
    file mkdir [file join $out empty]
    lindex [driver [file join $out empty] tests/cases] 0
} 1

test driver-2 {a missing parameter file fails} -body {
    file mkdir [file join $out model] [file join $out params]
    set channel [open [file join $out model read_path.sv] w]
    puts $channel "module read_path; endmodule"
    close $channel
    driver [file join $out model] [file join $out params]
} -match glob -result {1 {logic: no parameter file */model_tt.params for corner tt (make model)}}

test driver-3 {an unknown option fails} {
    set status [catch {exec tclsh benches/logic.tcl -nokit x 2>@1} output]
    list $status [lindex [split $output \n] 0]
} {1 {logic: unknown option '-nokit'}}

cleanupTests
