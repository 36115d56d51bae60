# charge a cycle of the input latch group and of the timing cell: the core with its input latches
# and their enables on one supply, the timing cell on another and the rest on a third, run through
# the macro bench's phase 2 (write word k with the inverse of its checkerboard, then read word k-1)
# at a fixed code, every pin through a kit buffer. Each cycle's charge is taken from its clock edge
# to the next; the first two pairs settle the latches and are left out. Prints the mean of each
# supply in the write and the read cycles in pC.
# usage (as a signoff command bench): tclsh benches/latch_charge.tcl
set root [pwd]
source [file join $root scripts macro_pattern.tcl]
source [file join $root scripts waves.tcl]
source [file join $root scripts deck.tcl]

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} values]} {
    puts stderr "latch_charge: $values"
    exit 2
}
lassign $values dir header netlist vdd

# the core's copy: latch cells on VLATCH, the timing cell on VTIMING, under a name of its own
set core [file join $root spice sram_core.spice]
if {[catch {
    set channel [open $core]
    set text [read $channel]
    close $channel
} problem]} {
    puts stderr "latch_charge: $problem"
    exit 2
}
set lines {}
set moved [dict create latch 0 timing 0]
foreach line [split [string map [list "\n+" ""] $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    if {[string match -nocase .subckt* $line]} {
        set line "[lindex $words 0] sram_core_latch_supply [join [lrange $words 2 end]] VLATCH VTIMING"
    } elseif {[string match -nocase x* $line] && $cell in {in_latch latch_enable timing}} {
        set group [expr {$cell eq "timing" ? "timing" : "latch"}]
        if {[lindex $words end-2] ne "VDD"} {
            puts stderr "latch_charge: $line has no VDD where the supply is expected"
            exit 2
        }
        set line [join [lreplace $words end-2 end-2 [expr {$group eq "timing" ? "VTIMING" : "VLATCH"}]]]
        dict incr moved $group
    } elseif {[string match -nocase .include* $line]} {
        continue
    }
    lappend lines $line
}
if {[dict get $moved latch] < 26 || [dict get $moved timing] != 1} {
    puts stderr "latch_charge: the core's copy moved $moved, not 26 latches and the timing cell"
    exit 2
}
set copy [file join $dir sram_core_latch_supply.spice]
set channel [open $copy w]
puts $channel [join $lines \n]
close $channel

# operations: write word k, then read word k-1, each presented half a nanosecond after the edge before
set hold 0.5e-9
set ramp 0.1e-9
set code 8
set pairs 6
set settle 2
set ops {}
set edge 0
for {set k 0} {$k < $pairs} {incr k} {
    lappend ops [list W $k [pattern::inverse [pattern::checker $k]] [incr edge]]
    lappend ops [list R [expr {($k + 15) % 16}] 0 [incr edge]]
}
set stop [expr {[pattern::edge_time [incr edge]] + 0.1e-9}]

set pins [dict create cen {} we {}]
foreach bit {0 1 2 3} {
    dict set pins a$bit {}
}
for {set bit 0} {$bit < 16} {incr bit} {
    dict set pins d$bit {}
}
foreach op $ops {
    lassign $op kind address value at
    set time [expr {[pattern::edge_time [expr {$at - 1}]] + $hold}]
    dict lappend pins we $time [expr {$kind eq "W"}]
    foreach bit {0 1 2 3} {
        dict lappend pins a$bit $time [expr {($address >> $bit) & 1}]
    }
    if {$kind eq "W"} {
        for {set bit 0} {$bit < 16} {incr bit} {
            dict lappend pins d$bit $time [expr {($value >> $bit) & 1}]
        }
    }
}

set deck [open [file join $dir latch_charge.sp] w]
puts $deck "* jasper-sram input latch charge"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".include \"$copy\""
puts $deck ".option klu bypass=1 reltol=3e-4"
puts $deck "vdd vdd 0 $vdd"
puts $deck "vlatch vlatch 0 $vdd"
puts $deck "vtiming vtiming 0 $vdd"
puts $deck "vbench vbench 0 $vdd"
set first [pattern::edge_time 0]
puts $deck "vclk clk_src 0 pulse(0 $vdd [expr {$first - $ramp / 2}] $ramp $ramp [expr {$pattern::period / 2 - $ramp}] $pattern::period)"
puts $deck "xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"
dict for {pin changes} $pins {
    puts $deck "v$pin ${pin}_src 0 [deck::pwl 0 $changes $vdd $ramp]"
    puts $deck "xd$pin ${pin}_src 0 0 vbench vbench $pin sky130_fd_sc_hd__buf_2"
}
set codes {}
foreach bit {0 1 2 3} {
    puts $deck "vc$bit c${bit}_src 0 [expr {(($code >> $bit) & 1) * $vdd}]"
    puts $deck "xdc$bit c${bit}_src 0 0 vbench vbench c$bit sky130_fd_sc_hd__buf_2"
    lappend codes c$bit
}
set data {}
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend data d$bit
    lappend outputs q$bit
    puts $deck "xl$bit q$bit 0 0 vbench vbench l$bit sky130_fd_sc_hd__buf_2"
    puts $deck "cq$bit q$bit 0 10f"
}
puts $deck "xc clk cen we a0 a1 a2 a3 [join $data] [join $codes] [join $outputs] vdd 0 vlatch vtiming sram_core_latch_supply"

# every bitcell holds its checkerboard; the latches hold what the first operation presents
set words {}
for {set row 0} {$row < 16} {incr row} {
    lappend words [pattern::checker $row]
}
if {[catch {
    deck::storage_ics [netnames::core_styles $netlist $core] xc $words $vdd
} ic]} {
    puts stderr "latch_charge: $ic"
    exit 1
}
foreach entry $ic {
    puts $deck ".ic $entry"
}

puts $deck ".control"
puts $deck "set num_threads=1"
puts $deck "save i(vdd) i(vlatch) i(vtiming) v(clk)"
puts $deck "tran 0.5n [format %.4e $stop]"
set names {}
foreach op [lrange $ops [expr {2 * $settle}] end] {
    lassign $op kind address value at
    set from [format %.4e [pattern::edge_time $at]]
    set to [format %.4e [pattern::edge_time [expr {$at + 1}]]]
    foreach supply {vdd vlatch vtiming} {
        set name q_${supply}_$at
        puts $deck "meas tran $name integ i($supply) from=$from to=$to"
        lappend names $kind $supply $name
    }
}
puts $deck "quit"
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {deck::run $dir latch_charge.sp} run]} {
    puts stderr "latch_charge: $run"
    exit 1
}
set text [dict get $run log]
set sums [dict create]
foreach {kind supply name} $names {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> charge] || ![string is double -strict $charge]} {
        puts stderr "latch_charge: $name was not measured; see [file join $dir latch_charge.log]"
        exit 1
    }
    set sum [expr {[dict exists $sums $kind $supply] ? [dict get $sums $kind $supply] : 0}]
    dict set sums $kind $supply [expr {$sum - $charge}]
}
set count [expr {$pairs - $settle}]
foreach kind {W R} label {write read} {
    foreach supply {vlatch vtiming vdd} group {latch timing rest} {
        puts "${group}_${label}_pc = [format %.4f [expr {[dict get $sums $kind $supply] / $count * 1e12}]]"
    }
}
puts "cpu_s = [format %.1f [dict get $run cpu_s]]"
