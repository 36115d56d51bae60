# write completion on the core: word 15 written as AAAA over 5555 and back at 125 MHz, so each of
# its 16 cells (one a column, column 15 the drawn one) flips both ways through the core's own write
# path and wordline. Prints t_write_ps, the latest crossing of half supply by a written storage node
# (q or qb, whichever crosses later) after the wordline's 50% rise, and wl_write_width_ps, the narrower write wordline, 50% to 50%.
# usage (as a signoff command bench): tclsh benches/write_time.tcl
set root [pwd]
source [file join $root scripts deck.tcl]
source [file join $root scripts write_time.tcl]

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} values]} {
    puts stderr "write_time: $values"
    exit 2
}
lassign $values dir header netlist vdd corner

set period 8e-9
set first 2e-9
# inputs change 1.5 ns after an edge, past the input latches' hold at every corner (568 ps at
# ss_cold, doc/records/setup_hold.md), so that a late latch cannot take the next word's data
set hold 1.5e-9
set ramp 0.1e-9
set row 15
set initial 0x5555
set words {0xAAAA 0x5555}

# write k at edge k + 1, presented after edge k; the access off after the last
set edges {}
set pins [dict create cen {} we {} de {} do {}]
set writes {}
foreach word $words {
    set presented [expr {$first + [llength $edges] * $period + $hold}]
    lappend edges [expr {$first + ([llength $edges] + 1) * $period}]
    dict lappend pins cen $presented 0
    dict lappend pins we $presented 1
    dict lappend pins de $presented [expr {$word & 1}]
    dict lappend pins do $presented [expr {($word >> 1) & 1}]
    lappend writes [list [lindex $edges end] [expr {[lindex $edges end] + $period}] $word]
}
dict lappend pins cen [expr {[lindex $edges end] + $hold}] 1
set stop [expr {[lindex $edges end] + $period}]

set deck [open [file join $dir write_time.sp] w]
puts $deck "* jasper-sram core, write completion of word $row ($corner, $vdd V)"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".include \"[file join $root spice sram_core.spice]\""
puts $deck ".option klu bypass=1 reltol=3e-4"
puts $deck "vdd vdd 0 $vdd"
puts $deck "vbench vbench 0 $vdd"
puts $deck "vclk clk_src 0 pulse(0 $vdd [expr {$first - $ramp / 2}] $ramp $ramp [expr {$period / 2 - $ramp}] $period)"
puts $deck "xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"
dict for {pin changes} $pins {
    puts $deck "v$pin ${pin}_src 0 [deck::pwl [expr {$pin eq "cen"}] $changes $vdd $ramp]"
}
puts $deck "xdcen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2"
puts $deck "xdwe we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2"
puts $deck "va a_src 0 $vdd"
puts $deck "vc c_src 0 0"
foreach bit {0 1 2 3} {
    puts $deck "xda$bit a_src 0 0 vbench vbench a$bit sky130_fd_sc_hd__buf_2"
    puts $deck "xdc$bit c_src 0 0 vbench vbench c$bit sky130_fd_sc_hd__buf_2"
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
    puts $deck "c$pin $pin 0 10f"
}

# every bitcell (the other words a checkerboard), every input latch, the access off
set stored {}
for {set word 0} {$word < 16} {incr word} {
    lappend stored [expr {$word == $row ? $initial : ($word % 2 ? 0x5555 : 0xAAAA)}]
}
if {[catch {
    set styles [netnames::core_styles $netlist [file join $root spice sram_core.spice]]
    set ics [deck::storage_ics $styles xc $stored $vdd]
} problem]} {
    puts stderr "write_time: $problem"
    exit 1
}
foreach {q qb} $ics {
    puts $deck ".ic $q $qb"
}
foreach latch {xlwe xlc0 xlc1 xlc2 xlc3} {
    puts $deck ".ic v(xc.$latch.x)=0"
}
foreach latch {xlcen xla0 xla1 xla2 xla3} {
    puts $deck ".ic v(xc.$latch.x)=$vdd"
}
for {set bit 0} {$bit < 16} {incr bit} {
    puts $deck ".ic v(xc.xld$bit.x)=0"
}

set cells {}
set vectors [list v(xc.wl$row)]
for {set bit 0} {$bit < 16} {incr bit} {
    set cell [lmap side {q qb} {format "v(%s)" [netnames::storage [dict get $styles $bit] xc.xcol$bit $row $side]}]
    lappend cells $cell
    lappend vectors {*}$cell
}
puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "save [join $vectors]"
puts $deck "tran 0.5n [format %.4e $stop]"
puts $deck [join [deck::wrdata [file join $dir waves.txt] $vectors] \n]
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

file delete -force [file join $dir waves.txt]
if {[catch {deck::run $dir write_time.sp} run]} {
    puts stderr "write_time: $run"
    exit 1
}
if {[catch {
    writetime::measure [waves::read [file join $dir waves.txt]] v(xc.wl$row) $cells $writes $vdd
} result]} {
    puts stderr "write_time: $result"
    exit 1
}
foreach flips [dict get $result times] word $words {
    puts "write [format 0x%04X $word]: [join [lmap delay $flips {format %.1f $delay}]] ps"
}
puts "worst: [dict get $result worst]"
puts [format "t_write_ps = %.1f" [dict get $result worst_ps]]
puts [format "wl_write_width_ps = %.1f" [dict get $result width_ps]]
puts [format "cpu_s = %.1f" [dict get $run cpu_s]]
