# whole-macro bench: power-up, reset, calibration, then the two patterns at 125 MHz
# usage (as a signoff command bench): tclsh benches/macro.tcl [pattern|lockup|drift CODE]
#   pattern: the full run; lockup: calibration only, from a power-up state with the access
#   latched off and a wordline up, which must still calibrate; drift: test mode with
#   the code forced to CODE and no calibration, word 15 written and read as AAAA and as 5555
set root [pwd]
source [file join $root scripts macro_figures.tcl]
source [file join $root scripts sweep_figures.tcl]
source [file join $root scripts deck.tcl]

set mode [expr {[llength $argv] ? [lindex $argv 0] : "pattern"}]
if {$mode ni {pattern lockup drift}} {
    puts stderr "macro: unknown mode $mode"
    exit 2
}
set forced ""
if {$mode eq "drift"} {
    set forced [lindex $argv 1]
    if {![string is integer -strict $forced] || $forced < 0 || $forced > 15} {
        puts stderr "macro: drift takes a code 0..15, not '$forced'"
        exit 2
    }
}
if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} values]} {
    puts stderr "macro: $values"
    exit 2
}
lassign $values dir header netlist vdd
set library [file join $root build ctrl sram_ctrl.so]
if {![file exists $library]} {
    puts stderr "macro: $library is missing (make ctrl)"
    exit 2
}
if {[catch {exec tclsh [file join $root scripts clk2q.tcl]} clk2q]} {
    puts stderr "macro: no clock-to-Q for this corner: $clk2q"
    exit 2
}

# initial contents: a fixed word for each row; word 15 is read back after calibration
proc initial_word {row} {
    return [expr {(0x3C5A ^ ($row * 0x0F0F)) & 0xFFFF}]
}

set hold 0.5e-9
set ramp 0.1e-9
proc at {edge} {
    return [expr {[pattern::edge_time $edge] + $::hold}]
}

if {$mode eq "pattern"} {
    set ops [pattern::operations [initial_word 15]]
    set stop [expr {[pattern::edge_time [pattern::last_edge $ops]] + 1e-9}]
} elseif {$mode eq "drift"} {
    # TM is sampled at the release and the controller is done three edges later; the user's
    # operations start two edges after that
    set edge [expr {$pattern::release_edge + 5}]
    set ops {}
    foreach value {0xAAAA 0x5555} {
        set value [expr {$value}]
        lappend ops [dict create kind W address 15 value $value edge $edge phase 0]
        lappend ops [dict create kind R address 15 value $value edge [incr edge] phase 0]
        incr edge
    }
    set stop [expr {[pattern::edge_time [pattern::last_edge $ops]] + 1e-9}]
} else {
    set ops {}
    set sample_edge [expr {$pattern::release_edge + $pattern::calibration_limit + 1}]
    set stop [expr {[pattern::edge_time $sample_edge] + 1e-9}]
}

# pin schedules: an operation executed at edge x is presented after edge x-1
set pins [dict create cen {} we {} tm {}]
foreach bit {0 1 2 3} {
    dict set pins a$bit {}
    dict set pins tc$bit {}
}
for {set bit 0} {$bit < 16} {incr bit} {
    dict set pins d$bit {}
}
foreach op $ops {
    set time [at [expr {[dict get $op edge] - 1}]]
    dict lappend pins cen $time 0
    dict lappend pins we $time [expr {[dict get $op kind] eq "W"}]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict lappend pins a$bit $time [expr {([dict get $op address] >> $bit) & 1}]
    }
    if {[dict get $op kind] eq "W"} {
        for {set bit 0} {$bit < 16} {incr bit} {
            dict lappend pins d$bit $time [expr {([dict get $op value] >> $bit) & 1}]
        }
    }
}
if {[llength $ops]} {
    dict lappend pins cen [at [dict get [lindex $ops end] edge]] 1
}
set initial [dict create cen 1]
if {$mode eq "drift"} {
    dict set initial tm 1
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set initial tc$bit [expr {($forced >> $bit) & 1}]
    }
}

set deck [open [file join $dir macro.sp] w]
puts $deck "* jasper-sram macro bench ($mode)"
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
# reset asserted after time zero, so that the controller sees a clean falling edge
puts $deck "vrst rst_src 0 [deck::pwl 1 [list $pattern::reset_assert 0 [at $pattern::release_edge] 1] $vdd $ramp]"
puts $deck "xdrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2"
dict for {pin changes} $pins {
    set start [expr {[dict exists $initial $pin] ? [dict get $initial $pin] : 0}]
    puts $deck "v$pin ${pin}_src 0 [deck::pwl $start $changes $vdd $ramp]"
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

# initial state: every bitcell and input latch set, the access off (or, for lockup, latched off with
# wordline 15 up)
set words {}
for {set row 0} {$row < 16} {incr row} {
    lappend words [initial_word $row]
}
if {[catch {
    deck::storage_ics [netnames::core_styles $netlist [file join $root spice sram_core.spice]] xm.xcore $words $vdd
} ic]} {
    puts stderr "macro: $ic"
    exit 1
}
foreach latch {xlwe xla0 xla1 xla2 xla3 xlc0 xlc1 xlc2 xlc3} {
    lappend ic "v(xm.xcore.$latch.x)=0"
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend ic "v(xm.xcore.xld$bit.x)=0"
}
lappend ic "v(xm.xcore.xlcen.x)=$vdd"
if {$mode eq "lockup"} {
    lappend ic "v(xm.xcore.wl15)=$vdd"
}
foreach entry $ic {
    puts $deck ".ic $entry"
}

set columns [dict create clk v(clk) rst_n v(rst_n) done v(done) fail v(fail) sae v(xm.xcore.sae) \
    bl v(xm.xcore.xcol15.bl) blb v(xm.xcore.xcol15.blb)]
if {$mode eq "drift"} {
    dict set columns wl v(xm.xcore.wl15)
    dict set columns so v(xm.xcore.so15)
    dict set columns sob v(xm.xcore.sob15)
}
foreach pin [lrange $outputs 0 15] {
    dict set columns $pin v($pin)
}
foreach pin [lrange $outputs 18 end] {
    dict set columns $pin v($pin)
}
set window {}
foreach op $ops {
    if {[dict get $op phase] == 2} {
        lappend window [dict get $op edge]
    }
}
puts $deck ".control"
puts $deck "set num_threads=1"
# XSPICE cuts trtol to 1 once an A device is present; the core's own benches, with no A device,
# run at the usual 7, and the macro runs at the same
puts $deck "set xtrtol=7"
puts $deck "save [join [dict values $columns]] i(vdd)"
# the run starts from an operating point with the initial conditions held: started from the bare
# initial conditions, the core's first few picoseconds kick CLK and RST_N past the bridge
# threshold, and d_cosim loses output events made in a time step that is then rejected
puts $deck "tran 0.5n [format %.4e $stop]"
if {[llength $window]} {
    set from [pattern::edge_time [tcl::mathfunc::min {*}$window]]
    set to [pattern::edge_time [expr {[tcl::mathfunc::max {*}$window] + 1}]]
    puts $deck "meas tran supply_avg avg i(vdd) from=[format %.4e $from] to=[format %.4e $to]"
}
puts $deck [join [deck::wrdata [file join $dir waves.txt] [dict values $columns]] \n]
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {deck::run $dir macro.sp} run]} {
    puts stderr "macro: $run"
    exit 1
}
set text [dict get $run log]
set log [file join $dir macro.log]

set table [waves::read [file join $dir waves.txt]]
if {$mode eq "pattern"} {
    set result [figures::macro $table $columns $ops $vdd]
    if {![regexp -line {^supply_avg\s*=\s*(\S+)} $text -> supply]} {
        puts stderr "macro: the supply current was not measured; see $log"
        exit 1
    }
    dict set result idd_ma [expr {-$supply * 1e3}]
} elseif {$mode eq "drift"} {
    if {[catch {
        set planned {}
        for {set edge 0} {$edge <= [pattern::last_edge $ops]} {incr edge} {
            lappend planned [pattern::edge_time $edge]
        }
        set result [sweep::forced $table $columns $ops $vdd $planned $forced]
    } problem]} {
        puts stderr "macro: $problem"
        exit 1
    }
} else {
    set result [figures::calibration $table $columns $vdd [pattern::edge_time $sample_edge]]
}
dict set result cpu_s [format %.1f [dict get $run cpu_s]]
dict for {name value} $result {
    puts "$name = $value"
}
