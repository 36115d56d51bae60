# forced-code sweep of the core: word 15 read at every code 0..15 as AAAA and as 5555, each read after
# a write of the other word, at 125 MHz; prints the calibration that it implies and writes the
# per-read table to sweep.csv in the run folder.
# short: the same reads at the codes from two below to three above the first pass that the record
# (calsweep_points.csv of make calsweep) gives for this run's process, supply and temperature, and
# the calibration found within them; fails where the record or the window can't give it.
# codes: the same reads at the codes given only, with no calibration drawn from them (the read-path
# model's transistor read).
# usage (as a signoff command bench): tclsh benches/sweep.tcl
#                                     tclsh benches/sweep.tcl short [RECORD]
#                                     tclsh benches/sweep.tcl codes CODE ...
#   RECORD: default doc/records/calsweep_points.csv
set root [pwd]
source [file join $root scripts sweep_figures.tcl]
source [file join $root scripts deck.tcl]

set short 0
set given {}
set record [file join $root doc records calsweep_points.csv]
if {[llength $argv] && [lindex $argv 0] eq "short" && [llength $argv] <= 2} {
    set short 1
    if {[llength $argv] == 2} {
        set record [lindex $argv 1]
    }
} elseif {[llength $argv] > 1 && [lindex $argv 0] eq "codes"} {
    set given [lrange $argv 1 end]
    foreach code $given {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            puts stderr "sweep: code $code is not 0 to 15"
            exit 2
        }
    }
} elseif {[llength $argv]} {
    puts stderr "sweep: usage: tclsh benches/sweep.tcl \[short \[RECORD\] | codes CODE ...\]"
    exit 2
}

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_PROCESS \
        SIGNOFF_TEMP} values]} {
    puts stderr "sweep: $values"
    exit 2
}
lassign $values dir header netlist vdd corner process temp

set chosen $given
if {$short} {
    if {[catch {
        set window [sweep::window [sweep::recorded_first $record $process $vdd $temp]]
    } problem]} {
        puts stderr $problem
        exit 1
    }
    lassign $window low high
    set chosen [sweep::span $low $high]
}

set hold 0.5e-9
set ramp 0.1e-9
set ops [sweep::operations $chosen]
set last [sweep::last_edge $ops]
set planned {}
for {set edge 0} {$edge <= $last} {incr edge} {
    lappend planned [sweep::edge_time $edge]
}
set stop [expr {[sweep::edge_time $last] + 0.5e-9}]

# pin schedules: an operation executed at edge x is presented after edge x-1; the code with it
set pins [dict create cen {} we {} de {} do {} c0 {} c1 {} c2 {} c3 {}]
foreach op $ops {
    set time [expr {[sweep::edge_time [expr {[dict get $op edge] - 1}]] + $hold}]
    dict lappend pins cen $time 0
    dict lappend pins we $time [expr {[dict get $op kind] eq "W"}]
    foreach bit {0 1 2 3} {
        dict lappend pins c$bit $time [expr {([dict get $op code] >> $bit) & 1}]
    }
    if {[dict get $op kind] eq "W"} {
        dict lappend pins de $time [expr {[dict get $op value] & 1}]
        dict lappend pins do $time [expr {([dict get $op value] >> 1) & 1}]
    }
}
dict lappend pins cen [expr {[sweep::edge_time [expr {$last - 1}]] + $hold}] 1
set initial [dict create cen 1]

set deck [open [file join $dir sweep.sp] w]
puts $deck "* jasper-sram core, forced-code sweep of word 15 ($corner, $vdd V, $temp C)[expr {$short ? ", codes $low to $high" : ""}][expr {[llength $given] ? ", codes [join $given {, }]" : ""}]"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".include \"[file join $root spice sram_core.spice]\""
puts $deck ".option klu bypass=1 reltol=3e-4"
puts $deck "vdd vdd 0 $vdd"
puts $deck "vbench vbench 0 $vdd"
puts $deck "vclk clk_src 0 pulse(0 $vdd [expr {$sweep::first_edge - $ramp / 2}] $ramp $ramp [expr {$sweep::period / 2 - $ramp}] $sweep::period)"
puts $deck "xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"
dict for {pin changes} $pins {
    set start [expr {[dict exists $initial $pin] ? [dict get $initial $pin] : 0}]
    puts $deck "v$pin ${pin}_src 0 [deck::pwl $start $changes $vdd $ramp]"
}
puts $deck "xdcen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2"
puts $deck "xdwe we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2"
# word 15 throughout
puts $deck "va a_src 0 $vdd"
foreach bit {0 1 2 3} {
    puts $deck "xda$bit a_src 0 0 vbench vbench a$bit sky130_fd_sc_hd__buf_2"
    puts $deck "xdc$bit c${bit}_src 0 0 vbench vbench c$bit sky130_fd_sc_hd__buf_2"
}
set data {}
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    puts $deck "xdd$bit [expr {$bit % 2 ? "do" : "de"}]_src 0 0 vbench vbench d$bit sky130_fd_sc_hd__buf_2"
    lappend data d$bit
    lappend outputs q$bit
}
puts $deck "xc clk cen we a0 a1 a2 a3 [join $data] c0 c1 c2 c3 [join $outputs] vdd 0 sram_core"
foreach pin $outputs {
    puts $deck "xl$pin $pin 0 0 vbench vbench ${pin}_load sky130_fd_sc_hd__buf_2"
    puts $deck "c$pin $pin 0 10f"
}

# initial state: every bitcell (word 15 holds 5555, the others a checkerboard), every input latch,
# the access off
set words {}
for {set row 0} {$row < 16} {incr row} {
    lappend words [expr {$row == 15 ? 0x5555 : ($row % 2 ? 0x5555 : 0xAAAA)}]
}
if {[catch {
    deck::storage_ics [netnames::core_styles $netlist [file join $root spice sram_core.spice]] xc $words $vdd
} ics]} {
    puts stderr "sweep: $ics"
    exit 1
}
# a cell's two nodes on one line
foreach {q qb} $ics {
    puts $deck ".ic $q $qb"
}
foreach latch {xlwe xlc0 xlc1 xlc2 xlc3} {
    puts $deck ".ic v(xc.$latch.x)=0"
}
foreach latch {xla0 xla1 xla2 xla3} {
    puts $deck ".ic v(xc.$latch.x)=$vdd"
}
for {set bit 0} {$bit < 16} {incr bit} {
    puts $deck ".ic v(xc.xld$bit.x)=0"
}
puts $deck ".ic v(xc.xlcen.x)=$vdd"

set columns [dict create clk v(clk) sae v(xc.sae) wl v(xc.wl15) bl v(xc.xcol15.bl) blb v(xc.xcol15.blb) \
    so v(xc.so15) sob v(xc.sob15)]
foreach pin $outputs {
    dict set columns $pin v($pin)
}
puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "save [join [dict values $columns]]"
puts $deck "tran 0.5n [format %.4e $stop]"
puts $deck [join [deck::wrdata [file join $dir waves.txt] [dict values $columns]] \n]
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

file delete -force [file join $dir waves.txt]
if {[catch {deck::run $dir sweep.sp} run]} {
    puts stderr "sweep: $run"
    exit 1
}

if {[catch {
    set table [waves::read [file join $dir waves.txt]]
    set reads [sweep::reads $table $columns $ops $vdd $planned]
    if {$short} {
        set result [sweep::windowed $reads $low $high]
    } elseif {[llength $given]} {
        set result [dict create reads [llength $reads] errors 0]
        foreach read $reads {
            dict incr result errors [dict get $read errors]
        }
    } else {
        set result [sweep::calibration $reads]
    }
} problem]} {
    puts stderr "sweep: $problem"
    exit 1
}
set channel [open [file join $dir sweep.csv] w]
puts $channel "# benches/sweep.tcl: corner $corner, process $process, $vdd V, $temp C[expr {$short ? ", codes $low to $high (short, first pass from $record)" : ""}][expr {[llength $given] ? ", codes [join $given {, }]" : ""}]"
puts $channel [join [sweep::csv_lines $reads] \n]
close $channel

dict set result cpu_s [format %.1f [dict get $run cpu_s]]
if {$short} {
    # the figures that stand for the whole sweep; those that count codes (passing_codes,
    # lowest_pass_code, passes_below_first, fails_above_first) would count the window only
    set shown [dict create]
    foreach name {window_low window_high first_pass_code cal_code cal_fail dv_first_mv dv_cal_mv code_split_mv
            code_split_max_mv dv_so_cal_mv sae_minus_wl_below_ps read_swing_mv wl_close_ps access_ns errors cpu_s} {
        if {[dict exists $result $name]} {
            dict set shown $name [dict get $result $name]
        }
    }
    set result $shown
}
dict for {name value} $result {
    puts "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]"
}
