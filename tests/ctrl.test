# sram_ctrl: self-checking bench under Icarus and Verilator, lint, Yosys synthesis without
# latches, and the d_cosim build loaded and run in ngspice (benches/ctrl_smoke.sp)
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests write_case.tcl]
set out [file join $root build ctrl-tests]
file mkdir $out

set rtl [list rtl/sram_ctrl.sv]
set bench [list tests/ctrl/core_model.sv tests/ctrl/clock_gate_model.sv tests/ctrl/tb_sram_ctrl.sv]

# run a command; its output, or an error with the output when it exits non-zero
proc run {args} {
    if {[catch {exec {*}$args 2>@1} res opts]} {
        error "[lindex $args 0] failed: $res"
    }
    return $res
}

# the bench's verdict: at least 1000 checks and no error
proc bench_ok {log} {
    if {![regexp {tb_sram_ctrl: (\d+) checks, (\d+) errors} $log -> n e]} {
        return "no verdict in the bench's output"
    }
    if {$n < 1000 || $e != 0} {
        return "$n checks, $e errors\n$log"
    }
    if {![regexp {normal calibration \(threshold 5\): done at edge (\d+) of budget 32} $log -> d]} {
        return "no cycle count"
    }
    return "ok, done at edge $d"
}

# name = number lines of an ngspice run
proc figures {log} {
    set f [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $line -> n v]} {
            dict set f $n $v
        }
    }
    return $f
}

test ctrl-1.1 {bench under Icarus} {
    run iverilog -g2012 -o [file join $out tb.vvp] {*}$rtl {*}$bench
    bench_ok [run vvp -n [file join $out tb.vvp]]
} {ok, done at edge 25}

test ctrl-1.2 {bench under Verilator} {
    file delete -force [file join $out vl]
    run verilator --binary --timing -j 2 -Wno-TIMESCALEMOD --top-module tb_sram_ctrl \
        --Mdir [file join $out vl] -o tb {*}$rtl {*}$bench
    bench_ok [run [file join $out vl tb]]
} {ok, done at edge 25}

test ctrl-2.1 {lint, all warnings} {
    run verilator --lint-only -Wall rtl/sram_ctrl.sv rtl/sram_ctrl_cosim.sv \
        --top-module sram_ctrl_cosim
    return ok
} ok

test ctrl-2.2 {Yosys synthesises it with flip-flops and no latch} {
    set log [run yosys -p "read_slang rtl/sram_ctrl.sv; synth -top sram_ctrl;\
        select -assert-none t:\$*latch* t:\$_DLATCH*; check -assert; stat"]
    if {![regexp {(\d+)\s+\$_DFFE?_PN[01]P?_} $log]} {
        return "no flip-flop in the netlist"
    }
    if {[regexp -nocase {latch inferred} $log]} {
        return "latch inferred"
    }
    return ok
} ok

test ctrl-3.1 {make ctrl builds the d_cosim library with an empty HOME} -body {
    set home [file join $out home]
    file delete -force $home
    file mkdir $home
    run env HOME=$home make -C $root ctrl
    set log [file join $root build ctrl vlnggen.log]
    set f [open $log]
    set text [read $f]
    close $f
    set f [open [file join $root build ctrl sram_ctrl_obj_dir verilator_shim.d]]
    set depends [read $f]
    close $f
    list [file size [file join $root build ctrl sram_ctrl.so]] \
        [regexp -- {-march=native} $text] [regexp {c\+\+.*shim/verilator_shim.cpp} $text] \
        [regexp {build/ctrl/shim/verilator_shim.cpp} $depends]
} -match glob -result {[1-9]* 0 1 1}

# the smoke deck's figures, rounded to 0.1
proc smoke {deck names} {
    set f [figures [run ngspice -b $deck]]
    set got {}
    foreach n $names {
        if {![dict exists $f $n]} {
            lappend got $n missing
        } else {
            lappend got $n [expr {round([dict get $f $n] * 10) / 10.0}]
        }
    }
    return $got
}

# no core: reset acts before the first edge; calibration fails after 4 steps; the restore
# writes q; then the port idles and the clock gate enable falls; a reset opens it again
test ctrl-3.2 {d_cosim loads the library in ngspice and it runs} {
    smoke benches/ctrl_smoke.sp {reset_code reset_cen_n reset_clk_en cal_clk_en done_edges restore_d restore_we
        fail first code idle_a idle_d idle_we idle_cen_n cen_lo cen_hi we_lo we_hi done_clk_en again_clk_en
        again_done}
} {reset_code 15.0 reset_cen_n 1.8 reset_clk_en 1.8 cal_clk_en 1.8 done_edges 22.0 restore_d 49155.0 restore_we 1.8\
fail 1.8 first 16.0 code 15.0 idle_a 15.0 idle_d 49155.0 idle_we 0.0 idle_cen_n 1.8 cen_lo 0.0 cen_hi 1.8 we_lo 0.0\
we_hi 1.8 done_clk_en 0.0 again_clk_en 1.8 again_done 0.0}

# the smoke deck with TM high at the release, written to tests/cases by this test: done at the
# third edge with code 6 from tcode, no access, and the clock gate enable stays high throughout
test ctrl-3.3 {test mode keeps the clock gate enable high in ngspice} -body {
    set channel [open benches/ctrl_smoke.sp]
    set text [read $channel]
    close $channel
    # the third node of the input list is tm
    if {![regsub {(\nactrl \[ x_clk x_rst_n )x_lo } $text {\1x_hi } text]} {
        error "no tm node in benches/ctrl_smoke.sp"
    }
    # the generator line is the deck's title, so the bench's title becomes a comment
    set deck [write_case ctrl_smoke_tm.sp "* $text"]
    smoke $deck {reset_clk_en cal_clk_en done_edges fail first code cen_lo done_clk_en again_clk_en again_done}
} -result {reset_clk_en 1.8 cal_clk_en 1.8 done_edges 3.0 fail 0.0 first 16.0 code 6.0 cen_lo 1.8 done_clk_en 1.8\
again_clk_en 1.8 again_done 0.0}

cleanupTests
