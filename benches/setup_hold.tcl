# setup and hold of the core's input latches against CLK at the core's pins: the timing cell, the
# delay line and the wordline decoder, every input latch of the core with its enables, and one latch
# of each class (CEN, WE, A0, D0, C0) measured. Each class, data level and kind is a bisection over
# the data edge's time (scripts/setup_hold.tcl) in one ngspice session. Prints setup_CLASS_ps and
# hold_CLASS_ps (the worse level), each level's figure (_high where the latch takes or keeps a 1,
# _low a 0) and the open latch's delay; writes every run's figures to runs.csv in the run folder.
# usage (as a signoff command bench): tclsh benches/setup_hold.tcl
set root [pwd]
source [file join $root scripts deck.tcl]
source [file join $root scripts setup_hold.tcl]

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} values]} {
    puts stderr "setup_hold: $values"
    exit 2
}
lassign $values dir header netlist vdd corner

set edge 3.5e-9
set stop [expr {$edge + 2.1e-9}]
set ramp 0.1e-9
set resolution 1e-12

# each class's measured pin, its latch's output, and its level while another class is measured:
# enabled reads of word 0 at code 5
set measured [dict create cen {cen CEN_L 0} we {we WE_L 0} a {a0 AL0 0} d {d0 DL0 0} code {c0 CL0 1}]
set held [dict create a1 0 a2 0 a3 0 c1 0 c2 1 c3 0]
for {set bit 1} {$bit < 16} {incr bit} {
    dict set held d$bit 0
}

# CEN and WE set what the timing cell does after the edge, so each is measured alone; the address,
# data and code latches reach nothing that returns to LEN, so they are measured together, in a
# write, as the data latches open only for one
set groups {cen we {a d code}}
set during [dict create {a d code} {we 1}]

set deck [open [file join $dir setup_hold.sp] w]
puts $deck "* jasper-sram input latch setup and hold ($corner, $vdd V)"
puts $deck ".include \"$header\""
puts $deck ".include \"$netlist\""
puts $deck ".option klu reltol=1e-4"
puts $deck "vdd vdd 0 $vdd"
puts $deck "vbench vbench 0 $vdd"

# pins through kit buffers, as in the core's other benches
puts $deck "vclk clk_src 0 pwl(0 0 [format %.4e [expr {$edge - $ramp / 2}]] 0 [format %.4e [expr {$edge + $ramp / 2}]] $vdd)"
puts $deck "xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"
dict for {class entry} $measured {
    lassign $entry pin latch level
    puts $deck "v$pin ${pin}_src 0 [deck::pwl $level {} $vdd $ramp]"
    puts $deck "xb$pin ${pin}_src 0 0 vbench vbench $pin sky130_fd_sc_hd__buf_2"
}
puts $deck "vlow low_src 0 0"
puts $deck "vhigh high_src 0 $vdd"
puts $deck "xblow low_src 0 0 vbench vbench low sky130_fd_sc_hd__buf_2"
puts $deck "xbhigh high_src 0 0 vbench vbench high sky130_fd_sc_hd__buf_2"

# control as in the core (spice/sram_core.spice)
puts $deck "xtim clk CEN_L WE_L TAP TAPB WLANY LEN LENB PRE_B WLENB DLIN SAE ISO WDEN vdd 0 timing"
puts $deck "xdl DLIN CL0 CL1 CL2 CL3 TAP TAPB vdd 0 delay_line"
set wordlines {}
for {set row 0} {$row < 16} {incr row} {
    lappend wordlines WL$row
}
puts $deck "xdec AL0 AL1 AL2 AL3 WLENB [join $wordlines] WLANY vdd 0 wl_decoder"

# every input latch of the core and their enables; the op sets them, as they are open with CLK low
set latches [dict create xlcen {cen CEN_L LEN LENB} xlwe {we WE_L LEN LENB}]
foreach bit {0 1 2 3} {
    dict set latches xla$bit [list a$bit AL$bit LEN LENB]
    dict set latches xlc$bit [list c$bit CL$bit CLEN CLENB]
}
for {set bit 0} {$bit < 16} {incr bit} {
    dict set latches xld$bit [list d$bit DL$bit DLEN DLENB]
}
set codes {}
foreach bit {0 1 2 3} {
    set code c$bit
    if {[dict exists $held $code]} {
        set code [expr {[dict get $held $code] ? "high" : "low"}]
    }
    lappend codes $code
}
puts $deck "xlen LENB we [join $codes] CL0 CL1 CL2 CL3 DLEN DLENB CLEN CLENB vdd 0 latch_enable"
dict for {name ports} $latches {
    lassign $ports input output enable enable_bar
    if {[dict exists $held $input]} {
        set input [expr {[dict get $held $input] ? "high" : "low"}]
    }
    puts $deck "$name $input $enable $enable_bar $output vdd 0 in_latch"
}

# column 0's write driver and precharge cell on DL0, WDEN and PRE_B, its bitlines and their 16
# cells lumped at 42 fF (make size with the drawn wire); the other 15 columns' gates on WDEN (4 um
# of nfet each, 7.0 fF) and PRE_B (2.5 um of pfet, 3.4 fF), and the 15 other data latches unloaded.
# SAE and ISO reach nothing that returns to the latches, so their loads are lumped: 16 sense
# amplifier tails and output latches on SAE (150 fF, the timing cell's own figure), 32 isolation
# gates of 1 um on ISO (44 fF); the wire from the timing cell as in the core
puts $deck "xwd0 DL0 WDEN bl0 blb0 vdd 0 write_driver"
puts $deck "xpre0 bl0 blb0 PRE_B vdd precharge"
puts $deck "cbl0 bl0 0 42f"
puts $deck "cblb0 blb0 0 42f"
puts $deck "cwden WDEN 0 108f"
puts $deck "cpre PRE_B 0 54f"
puts $deck "csae SAE 0 153f"
puts $deck "ciso ISO 0 47f"
# wordlines of about 200 fF (the long pass gates), latch enable wire as in the core
for {set row 0} {$row < 16} {incr row} {
    puts $deck "cwl$row WL$row 0 200f"
}
puts $deck "clen LEN 0 4f"
puts $deck "clenb LENB 0 4f"
puts $deck "cdlen DLEN 0 9.5f"
puts $deck "cdlenb DLENB 0 9.5f"
puts $deck "cclen CLEN 0 2.5f"
puts $deck "cclenb CLENB 0 2.5f"
puts $deck ".end"
close $deck

# one run of GROUP: each of its classes' data edges at its time in TIMES; a pass flag and the
# judgement of each. The classes outside the group hold their level
proc run {group level kind times} {
    global session dir measured edge stop vdd ramp table during
    set commands {}
    dict for {class entry} $measured {
        lassign $entry pin latch held
        if {[dict exists $during $group $class]} {
            set held [dict get $during $group $class]
        }
        set index [lsearch -exact $group $class]
        if {$index < 0} {
            set waveform [deck::pwl $held {} $vdd $ramp]
        } else {
            lassign [setup_hold::schedule $edge $level $kind [lindex $times $index]] initial changes
            set waveform [deck::pwl $initial $changes $vdd $ramp]
        }
        regexp {^pwl\((.*)\)$} $waveform -> points
        lappend commands "alter @v$pin\[pwl\] = \[ $points \]"
    }
    set vectors [list v(clk)]
    foreach class $group {
        lassign [dict get $measured $class] pin latch
        lappend vectors v($pin) v($latch)
    }
    set path [file join $dir waves.txt]
    file delete -force $path
    lappend commands "tran 2p [format %.4e $stop] 0 10p" {*}[deck::wrdata $path $vectors] "destroy all"
    deck::session_send $session $commands

    set waves [waves::read $path]
    set time [waves::column $waves time]
    set outcomes {}
    foreach class $group at $times {
        lassign [dict get $measured $class] pin latch
        set judged [setup_hold::judge $time [waves::column $waves v(clk)] [waves::column $waves v($pin)] \
            [waves::column $waves v($latch)] $edge $level $kind $vdd]
        lappend table [join [list $class $level $kind [format %.4e $at] {*}[lmap key {time_ps delay_ps move reference_ps pass} {
            set value [dict get $judged $key]
            expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.5g $value] : $value}
        }]] ,]
        lappend outcomes [list [dict get $judged pass] $judged]
    }
    return $outcomes
}

set table [list "class,level,kind,source_edge_s,time_ps,delay_ps,move,reference_ps,pass"]
set runs 0
set printed [dict create]
if {[catch {
    set session [deck::session_open $dir setup_hold.sp]
    deck::session_send $session {"set num_threads=1"}
    foreach group $groups {
        foreach level {1 0} name {high low} {
            # setup: the data 1.2 ns ahead of CLK passes, 1 ns after it the latch is shut; hold:
            # 1.2 ns ahead of CLK the data goes through the open latch, 1.2 ns after it is shut
            foreach kind {setup hold} bracket [list [list [expr {$edge - 1.2e-9}] [expr {$edge + 1.0e-9}]] \
                    [list [expr {$edge + 1.2e-9}] [expr {$edge - 1.2e-9}]]] {
                set found [setup_hold::bisect [list run $group $level $kind] [lrepeat [llength $group] $bracket] \
                    $resolution count]
                incr runs $count
                puts stderr "setup_hold: $kind of [join $group {, }] at level $level, $count runs"
                foreach class $group result $found {
                    set judged [lindex $result 1]
                    dict set printed ${kind}_${class}_${name}_ps [dict get $judged time_ps]
                    if {$kind eq "setup"} {
                        dict set printed reference_${class}_${name}_ps [dict get $judged reference_ps]
                    }
                }
            }
        }
    }
    set cpu [deck::session_close $session]
    foreach class $setup_hold::classes {
        foreach kind {setup hold} {
            dict set printed ${kind}_${class}_ps [setup_hold::worst \
                [dict get $printed ${kind}_${class}_high_ps] [dict get $printed ${kind}_${class}_low_ps]]
        }
    }
} problem]} {
    catch {deck::session_close $session}
    puts stderr "setup_hold: $problem"
    exit 1
}

set channel [open [file join $dir runs.csv] w]
puts $channel "# benches/setup_hold.tcl: every run of the bisections, $corner, $vdd V"
puts $channel [join $table \n]
close $channel

foreach class $setup_hold::classes {
    foreach kind {setup hold} {
        foreach suffix {"" _high _low} {
            set name ${kind}_${class}${suffix}_ps
            puts "$name = [format %.1f [dict get $printed $name]]"
        }
    }
    foreach name {high low} {
        puts "reference_${class}_${name}_ps = [format %.1f [dict get $printed reference_${class}_${name}_ps]]"
    }
}
puts "runs = $runs"
puts "cpu_s = [format %.1f $cpu]"
