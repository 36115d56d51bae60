# calibration with a forced verify failure: the controller is built from a copy of its sources with
# the deliberate test bug tests/faults/ctrl_verify_fail.patch, so the edge that raises DONE also
# raises FAIL and sets the code to 15 while the controller's clock stops. The macro runs from
# power-up with TM low and no user access, and the core's latched code (CL0..CL3) is read before
# that edge and after it. Prints the codes, FAIL, DONE and code_reaches_core (1 when the core
# holds 15 after DONE with FAIL high).
# usage (as a signoff command bench): tclsh benches/verify_fail.tcl
set root [pwd]
source [file join $root scripts macro_figures.tcl]
source [file join $root scripts deck.tcl]

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} values]} {
    puts stderr "verify_fail: $values"
    exit 2
}
lassign $values dir header netlist vdd
if {[catch {exec tclsh [file join $root scripts clk2q.tcl]} clk2q]} {
    puts stderr "verify_fail: no clock-to-Q for this corner: $clk2q"
    exit 2
}

# controller with the test bug, built in a copy under /tmp
set copy [file join /tmp vf[pid]]
file delete -force $copy
file mkdir $copy
file copy [file join $root Makefile] [file join $root rtl] $copy
set patch [file join $root tests faults ctrl_verify_fail.patch]
set library [file join $dir sram_ctrl.so]
if {[catch {exec patch -p1 -d $copy -i $patch} problem]} {
    file delete -force $copy
    puts stderr "verify_fail: the patch does not apply: $problem"
    exit 1
}
if {[catch {exec make -C $copy ctrl >& [file join $dir ctrl.log]} problem]} {
    file delete -force $copy
    puts stderr "verify_fail: the patched controller does not build; see [file join $dir ctrl.log]"
    exit 1
}
file copy -force [file join $copy build ctrl sram_ctrl.so] $library
file delete -force $copy

# the longest search ends 29 edges after the release; three edges past that see the code settle
set hold 0.5e-9
set ramp 0.1e-9
set last_edge [expr {$pattern::release_edge + $pattern::calibration_wait + 3}]
set stop [expr {[pattern::edge_time $last_edge] + 1e-9}]

set deck [open [file join $dir verify_fail.sp] w]
puts $deck "* jasper-sram forced verify failure"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".include \"[file join $root spice jasper_sram.spice]\""
puts $deck ".option klu bypass=1 noinit reltol=3e-4"
puts $deck ".model sram_ctrl d_cosim simulation=\"$library\" delay=$clk2q"
puts $deck "vdd vdd 0 $vdd"
puts $deck "vbench vbench 0 $vdd"
set first [pattern::edge_time 0]
puts $deck "vclk clk_src 0 pulse(0 $vdd [expr {$first - $ramp / 2}] $ramp $ramp [expr {$pattern::period / 2 - $ramp}] $pattern::period)"
puts $deck "xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"
set release [expr {[pattern::edge_time $pattern::release_edge] + $hold}]
puts $deck "vrst rst_src 0 [deck::pwl 1 [list $pattern::reset_assert 0 $release 1] $vdd $ramp]"
puts $deck "xdrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2"

# user pins idle: CEN high, the rest low
set pins [list cen 1 we 0 tm 0]
foreach bit {0 1 2 3} {
    lappend pins a$bit 0 tc$bit 0
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend pins d$bit 0
}
foreach {pin level} $pins {
    puts $deck "v$pin ${pin}_src 0 [expr {$level * $vdd}]"
    puts $deck "xd$pin ${pin}_src 0 0 vbench vbench $pin sky130_fd_sc_hd__buf_2"
}
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs q$bit
}
lappend outputs done fail code0 code1 code2 code3 first0 first1 first2 first3 first4
foreach pin $outputs {
    puts $deck "xl$pin $pin 0 0 vbench vbench ${pin}_load sky130_fd_sc_hd__buf_2"
    puts $deck "c$pin $pin 0 10f"
}
set data {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend data d$bit
}
puts $deck "xm clk rst_n cen we a0 a1 a2 a3 [join $data] tm tc0 tc1 tc2 tc3 [join $outputs] vdd 0 jasper_sram"

# initial state as in the macro bench: every bitcell and input latch set, the access off
set words {}
for {set row 0} {$row < 16} {incr row} {
    lappend words [expr {(0x3C5A ^ ($row * 0x0F0F)) & 0xFFFF}]
}
if {[catch {
    deck::storage_ics [netnames::core_styles $netlist [file join $root spice sram_core.spice]] xm.xcore $words $vdd
} ic]} {
    puts stderr "verify_fail: $ic"
    exit 1
}
foreach latch {xlwe xla0 xla1 xla2 xla3 xlc0 xlc1 xlc2 xlc3} {
    lappend ic "v(xm.xcore.$latch.x)=0"
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend ic "v(xm.xcore.xld$bit.x)=0"
}
lappend ic "v(xm.xcore.xlcen.x)=$vdd"
foreach entry $ic {
    puts $deck ".ic $entry"
}

set columns [dict create clk v(clk) rst_n v(rst_n) done v(done) fail v(fail)]
foreach bit {0 1 2 3} {
    dict set columns code$bit v(code$bit)
    dict set columns core$bit v(xm.xcore.cl$bit)
    dict set columns input$bit v(xm.k_c$bit)
}
puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "set xtrtol=7"
puts $deck "save [join [dict values $columns]]"
puts $deck "tran 0.5n [format %.4e $stop]"
puts $deck [join [deck::wrdata [file join $dir waves.txt] [dict values $columns]] \n]
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {deck::run $dir verify_fail.sp} run]} {
    puts stderr "verify_fail: $run"
    exit 1
}

# the edge that raised DONE, and the core's code just before it, before the next edge and at the end
if {[catch {
    set table [waves::read [file join $dir waves.txt]]
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set done [lindex [waves::crossings $times [figures::signal $table $columns done] $half rise] 0]
    if {$done eq ""} {
        error "DONE never rises"
    }
    set edge ""
    foreach t [waves::crossings $times [figures::signal $table $columns clk] $half rise] {
        if {$t < $done} {
            set edge $t
        }
    }
    if {$edge eq "" || $done - $edge > $pattern::period / 2} {
        error "no clock edge within half a period before DONE"
    }
    set before [expr {$edge - 0.1e-9}]
    set next [expr {$edge + $pattern::period - 0.1e-9}]
    set end [expr {$stop - 0.2e-9}]
    set result [dict create]
    dict set result core_code_before [figures::word [figures::levels $table $columns core 4 $before $vdd]]
    dict set result core_code_next_edge [figures::word [figures::levels $table $columns core 4 $next $vdd]]
    dict set result core_code_end [figures::word [figures::levels $table $columns core 4 $end $vdd]]
    dict set result code_pins_end [figures::word [figures::levels $table $columns code 4 $end $vdd]]
    dict set result fail_end [figures::level $table $columns fail $end $vdd]
    dict set result done_end [figures::level $table $columns done $end $vdd]
    dict set result done_after_release_ns [format %.2f [expr {($done - $release) * 1e9}]]
    set ok [expr {[dict get $result core_code_next_edge] == 15 && [dict get $result core_code_end] == 15 &&
        [dict get $result fail_end] == 1 && [dict get $result done_end] == 1}]
    dict set result code_reaches_core $ok
} problem]} {
    puts stderr "verify_fail: $problem"
    exit 1
}
dict set result cpu_s [format %.1f [dict get $run cpu_s]]
dict for {name value} $result {
    puts "$name = $value"
}
