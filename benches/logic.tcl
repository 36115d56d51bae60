# the controller's logic benches in Icarus: the self-checking bench around the read-path model
# (benches/logic_bench.sv, one case for each model corner and the rest on the first) and the reset
# test (benches/logic_reset.sv). Works in $SIGNOFF_DIR, or build/logic when run by hand.
# usage (as a signoff command bench): tclsh benches/logic.tcl [-model DIR] [-params DIR]
#   -model: the folder of the read-path model's sources (model), all of its *.sv compiled
#   -params: the folder of the model's parameter files model_CORNER.params (tests/cases)
set root [pwd]
source [file join $root scripts logic_figures.tcl]
source [file join $root scripts limits.tcl]

set model [file join $root model]
set params [file join $root tests cases]
foreach {option value} $argv {
    switch -- $option {
        -model { set model [file normalize $value] }
        -params { set params [file normalize $value] }
        default {
            puts stderr "logic: unknown option '$option'"
            exit 2
        }
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# run a command in the run folder; its output, or an error with the output when it exits non-zero
proc run {log args} {
    set here [pwd]
    cd $::dir
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    set channel [open [file join $::dir $log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "[file tail [lindex $args 0]] failed (see [file join $::dir $log]):\n$output"
    }
    return $output
}

# model sources and the corners' parameter files
set sources [lsort [glob -nocomplain -directory $model *.sv]]
if {[file join $model read_path.sv] ni $sources} {
    puts stderr "logic: no read_path.sv in $model"
    exit 1
}
if {[catch {limits::corners [file join $root signoff sram.limits.toml]} corners]} {
    puts stderr "logic: $corners"
    exit 1
}
set plusargs [list +corners=[llength $corners]]
set i 0
foreach corner $corners {
    set name [dict get $corner name]
    set file [file join $params model_$name.params]
    if {![file readable $file]} {
        puts stderr "logic: no parameter file $file for corner $name (make model)"
        exit 1
    }
    lappend plusargs +corner$i=$name +params$i=$file
    if {$i == 0} {
        lappend plusargs +model_params=$file
    }
    incr i
}

set rtl [file join $root rtl sram_ctrl.sv]
set gate [file join $root tests ctrl clock_gate_model.sv]
if {[catch {
    run compile_bench.log iverilog -g2012 -s logic_bench -o logic_bench.vvp \
        $rtl {*}$sources $gate [file join $root benches logic_bench.sv]
    run compile_reset.log iverilog -g2012 -s logic_reset -o logic_reset.vvp \
        $rtl $gate [file join $root benches logic_reset.sv]
    set bench [run logic_bench.log vvp -n logic_bench.vvp {*}$plusargs]
    set reset [run logic_reset.log vvp -n logic_reset.vvp]
    set figures [dict merge [logic::figures $bench {failures cases checks}] \
        [logic::figures $reset {reset_unknowns reset_samples}]]
} problem]} {
    puts stderr "logic: $problem"
    exit 1
}

foreach line [concat [logic::other_lines $bench] [logic::other_lines $reset]] {
    puts $line
}
dict for {name value} $figures {
    puts "$name = $value"
}
