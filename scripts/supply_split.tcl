# supply current by block group: copies of the SPICE levels in which each group's instances take a
# supply net of their own, a copy of the macro bench's deck with one source a group, and the charge
# each source gives a read and a write of phase 2
#   tclsh scripts/supply_split.tcl               as a signoff command bench (benches/supply_split.toml)
#   tclsh scripts/supply_split.tcl levels DIR    the split levels only, written to DIR
source [file join [file dirname [info script]] macro_figures.tcl]

namespace eval split {
    # group, what it holds, and the subcircuits placed in it; a level's own subcircuits are
    # followed down, and an instance of anything else fails
    variable groups {
        array     "array, precharge and write drivers"   {bitcell precharge write_driver}
        sense     "sense amplifiers and output latches"  {sense_amp out_latch}
        decoder   "decoder and wordline drivers"         {wl_decoder}
        delay     "delay line"                           {delay_line}
        timing    "head and timing"                      {timing}
        latch     "input latches"                        {in_latch}
        interface "clock gate, muxes and kit buffers"    {sky130_fd_sc_hd__*}
    }
    variable levels {column.spice sram_core.spice jasper_sram.spice}
    variable supply vdd
    # the split run's average current must match the whole macro's within this share
    variable tolerance 0.02
}

proc split::net {group} {
    return "${split::supply}_$group"
}

proc split::group_names {} {
    set names {}
    foreach {group about cells} $split::groups {
        lappend names $group
    }
    return $names
}

# the group of a leaf subcircuit, or "" when none takes it
proc split::group_of {cell} {
    foreach {group about cells} $split::groups {
        foreach pattern $cells {
            if {[string match -nocase $pattern $cell]} {
                return $group
            }
        }
    }
    return ""
}

# logical lines: continuations joined, comments and blank lines kept as they are
proc split::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $cards] || [regexp {^\s*(\*|$)} [lindex $cards end]]} {
                error "split: a continuation line follows no card: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# a card typed out again in lines of at most 100 characters
proc split::wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc split::is_supply {word} {
    return [string equal -nocase $word $split::supply]
}

# the names a card mentions: its words split at brackets, parentheses, commas and equals signs
proc split::names {card} {
    return [regexp -all -inline {[^\s\[\](),=]+} $card]
}

# subcircuits of the texts: dict name -> {ports {...} body {cards}}; cards outside any
# subcircuit are kept under the name ""
proc split::parse {texts} {
    set circuits [dict create "" [dict create ports {} body {}]]
    foreach text $texts {
        set current ""
        foreach card [split::cards $text] {
            set words [regexp -all -inline {\S+} $card]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$current ne ""} {
                    error "split: .subckt [lindex $words 1] inside $current"
                }
                set current [string tolower [lindex $words 1]]
                if {[dict exists $circuits $current]} {
                    error "split: subcircuit $current is defined twice"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        error "split: subcircuit $current has parameters, which this script does not follow"
                    }
                    lappend ports $word
                }
                dict set circuits $current [dict create ports $ports body {} header $card]
            } elseif {$first eq ".ends"} {
                if {$current eq ""} {
                    error "split: .ends outside a subcircuit"
                }
                set current ""
            } else {
                dict with circuits $current {
                    lappend body $card
                }
            }
        }
        if {$current ne ""} {
            error "split: subcircuit $current has no .ends"
        }
    }
    return $circuits
}

# the groups that a level subcircuit's supply port stands for, in the order of the group list
proc split::used_groups {circuits name {trail {}}} {
    if {$name in $trail} {
        error "split: subcircuit $name contains itself"
    }
    set used {}
    foreach card [dict get $circuits $name body] {
        set placed [split::place $circuits $name $card [concat $trail $name]]
        foreach group [lindex $placed 1] {
            if {$group ni $used} {
                lappend used $group
            }
        }
    }
    set ordered {}
    foreach group [split::group_names] {
        if {$group in $used} {
            lappend ordered $group
        }
    }
    return $ordered
}

# one card of subcircuit $owner: {new card text, groups it takes}; fails on a card that touches the
# supply and can't be placed
proc split::place {circuits owner card trail} {
    set words [regexp -all -inline {\S+} $card]
    if {![llength $words] || [string index [lindex $words 0] 0] in {* . $}} {
        return [list $card {}]
    }
    set where [expr {$owner eq "" ? "the deck" : "subcircuit $owner"}]
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    foreach word [split::names $card] {
        if {[string tolower $word] in [lmap group [split::group_names] {split::net $group}]} {
            error "split: $where already has a net $word"
        }
    }
    if {$kind ne "x"} {
        foreach word [lrange [split::names $card] 1 end] {
            if {[split::is_supply $word]} {
                error "split: $name in $where touches $split::supply and is no subcircuit instance, so it has no group"
            }
        }
        return [list $card {}]
    }

    # subcircuit instance: nodes, then the subcircuit, then any parameters
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
        incr last -1
    }
    set cell [string tolower [lindex $words $last]]
    set nodes [lrange $words 1 [expr {$last - 1}]]
    set rest [lrange $words $last end]
    if {[dict exists $circuits $cell] && $cell ne ""} {
        set ports [dict get $circuits $cell ports]
        if {[llength $ports] != [llength $nodes]} {
            error "split: $name in $where gives [llength $nodes] nodes to $cell, which has [llength $ports]"
        }
        set groups [split::used_groups $circuits $cell $trail]
        set out {}
        foreach node $nodes port $ports {
            if {[split::is_supply $port]} {
                if {![split::is_supply $node]} {
                    error "split: $name in $where ties the supply port of $cell to $node"
                }
                lappend out {*}[lmap group $groups {split::net $group}]
            } elseif {[split::is_supply $node]} {
                error "split: $name in $where ties $split::supply to port $port of $cell, which is no supply"
            } else {
                lappend out $node
            }
        }
        set touched [expr {[lsearch -exact -nocase $nodes $split::supply] >= 0}]
        return [list [split::wrap [list $name {*}$out {*}$rest]] [expr {$touched ? $groups : {}}]]
    }
    if {[lsearch -exact -nocase $nodes $split::supply] < 0} {
        return [list $card {}]
    }
    set group [split::group_of $cell]
    if {$group eq ""} {
        error "split: $name ($cell) in $where takes $split::supply but belongs to no group"
    }
    set out [lmap node $nodes {expr {[split::is_supply $node] ? [split::net $group] : $node}}]
    return [list [split::wrap [list $name {*}$out {*}$rest]] [list $group]]
}

# the texts of the levels, rewritten in the same order; each subcircuit's supply port becomes one
# port for each group it holds
proc split::rewrite {texts} {
    set circuits [split::parse $texts]
    set out {}
    foreach text $texts {
        set lines {}
        set current ""
        foreach card [split::cards $text] {
            set words [regexp -all -inline {\S+} $card]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                set groups [split::used_groups $circuits $current]
                set ports {}
                foreach port [dict get $circuits $current ports] {
                    if {[split::is_supply $port]} {
                        lappend ports {*}[lmap group $groups {split::net $group}]
                    } else {
                        lappend ports $port
                    }
                }
                lappend lines [split::wrap [list [lindex $words 0] [lindex $words 1] {*}$ports]]
                continue
            }
            if {$first eq ".ends"} {
                set current ""
                lappend lines $card
                continue
            }
            if {$current eq ""} {
                if {[split::place $circuits "" $card {}] ne [list $card {}]} {
                    error "split: a card outside any subcircuit takes the supply: $card"
                }
                lappend lines $card
                continue
            }
            lappend lines [lindex [split::place $circuits $current $card [list $current]] 0]
        }
        lappend out [join $lines \n]
    }
    return $out
}

proc split::read_file {path} {
    if {![file readable $path]} {
        error "split: no readable file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the hand-written levels from source, as the split simulates them: the core's column_load instances
# (the column's level with the drawn wiring lumped) take the column level itself, whose copy is split
proc split::read_levels {source} {
    set texts {}
    foreach level $split::levels {
        set text [split::read_file [file join $source $level]]
        if {$level eq "sram_core.spice"} {
            regsub -all -line -nocase {^(xcol[0-9]+\s.*\s)column_load\s*$} $text {\1column} text
        }
        lappend texts $text
    }
    return $texts
}

proc split::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the split levels, written to dir; returns the levels as they were, parsed
proc split::write_levels {source dir} {
    set texts [split::read_levels $source]
    set rewritten [split::rewrite $texts]
    file mkdir $dir
    foreach level $split::levels text $rewritten {
        # the core takes its columns from signoff's netlist in the other benches; here the split
        # copy of the column level is the one that must be simulated, so the core's copy includes it
        if {$level eq "sram_core.spice" && ![regexp -nocase -line {^\.include\s+"?column\.spice} $text]} {
            set text ".include column.spice\n$text"
        }
        split::write_file [file join $dir $level] "* written by scripts/supply_split.tcl from spice/$level\n$text\n"
    }
    return [split::parse $texts]
}

# the macro bench's deck on split supplies: its own supply source becomes one source a group, the
# macro instance takes them, the top level comes from the split copy, and the control block
# saves, averages and writes each group's current (to the table file) and the clock beside the
# bench's own waveforms (to the waves file); circuits are the levels as they were, parsed
proc split::deck {text circuits top_level table waves} {
    set groups [split::used_groups $circuits jasper_sram]
    set currents [lmap group $groups {format "i(%s)" [split::net $group]}]
    set lines {}
    set control 0
    set found [dict create source 0 instance 0 include 0 save 0 meas 0 wrdata 0]
    foreach card [split::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        }
        if {$control} {
            if {$first eq "save"} {
                set at [lsearch -exact -nocase $words "i($split::supply)"]
                if {$at < 0} {
                    error "split: the deck's save line has no i($split::supply)"
                }
                set saved [lreplace $words $at $at {*}$currents]
                if {[lsearch -exact -nocase $saved v(clk)] < 0} {
                    lappend saved v(clk)
                }
                lappend lines [join $saved]
                dict incr found save
            } elseif {$first eq "meas" && [lsearch -exact -nocase $words "i($split::supply)"] >= 0} {
                if {![regexp -nocase {^meas\s+tran\s+(\w+)\s+avg\s+i\(\w+\)\s+(.*)$} $card -> measure window]} {
                    error "split: can't read the deck's supply measure: $card"
                }
                foreach group $groups current $currents {
                    lappend lines "meas tran ${measure}_$group avg $current $window"
                }
                dict incr found meas
            } elseif {$first eq "wrdata"} {
                lappend lines [join [lreplace $words 1 1 $waves]]
                lappend lines "wrdata $table v(clk) [join $currents]"
                dict incr found wrdata
            } elseif {[regexp -nocase "\[^a-z0-9_\]$split::supply\[^a-z0-9_\]" " $card "]} {
                error "split: a control line of the deck names the supply: $card"
            } else {
                lappend lines $card
            }
            continue
        }
        if {$first eq ".include" && [string match -nocase {*jasper_sram.spice*} $card]} {
            lappend lines ".include \"$top_level\""
            dict incr found include
            continue
        }
        set kind [string index $first 0]
        if {$kind eq "v" && [llength $words] >= 4 && ([split::is_supply [lindex $words 1]] || [split::is_supply [lindex $words 2]])} {
            if {![split::is_supply [lindex $words 1]] || [lindex $words 2] ne "0"} {
                error "split: the deck's supply source is not from $split::supply to 0: $card"
            }
            foreach group $groups {
                lappend lines "[split::net $group] [split::net $group] 0 [join [lrange $words 3 end]]"
            }
            dict incr found source
            continue
        }
        if {$kind eq "x" && [string match -nocase jasper_sram [lindex $words end]]} {
            dict incr found instance
        }
        lappend lines [lindex [split::place $circuits "" $card {}] 0]
    }
    dict for {what count} $found {
        if {$count != 1} {
            error "split: the deck has $count $what lines where one is expected"
        }
    }
    return "[join $lines \n]\n"
}

# running integral of a sampled waveform, trapezoidal, at each sample
proc split::cumulative {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "split: a waveform needs two or more samples, as many values as times"
    }
    set sums [list 0.0]
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            error "split: time runs backwards at $t1"
        }
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
        lappend sums $sum
        set t0 $t1
        set v0 $v1
    }
    return $sums
}

# the integral from the first sample to time, from the running integral
proc split::integral_at {times values sums time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "split: time $time lies outside the waveform"
    }
    lassign [waves::bracket $times $time] low high
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    set v [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $sums $low] + ($time - $t0) * ($v0 + $v) / 2.0}]
}

# charge that a source gives between two times: its current is negative while it supplies
proc split::charge {times values sums from to} {
    if {$to <= $from} {
        error "split: a cycle from $from to $to"
    }
    return [expr {[split::integral_at $times $values $sums $from] - [split::integral_at $times $values $sums $to]}]
}

# charges of one source's current over phase 2's cycles: dict read (mean C a read cycle), write
# (mean C a write cycle), reads, writes, current (mean A over the window from the first cycle's
# edge to the last one's end); edges are the measured rising clock edges
proc split::phase_charges {times values edges ops} {
    set sums [split::cumulative $times $values]
    set charges [dict create R {} W {}]
    set first ""
    set last ""
    foreach op $ops {
        if {[dict get $op phase] != 2} {
            continue
        }
        set edge [dict get $op edge]
        if {$edge + 1 >= [llength $edges]} {
            error "split: no clock edge after edge $edge"
        }
        set from [lindex $edges $edge]
        set to [lindex $edges [expr {$edge + 1}]]
        dict lappend charges [dict get $op kind] [split::charge $times $values $sums $from $to]
        if {$first eq "" || $from < $first} {
            set first $from
        }
        if {$last eq "" || $to > $last} {
            set last $to
        }
    }
    set reads [dict get $charges R]
    set writes [dict get $charges W]
    if {![llength $reads] || ![llength $writes]} {
        error "split: phase 2 has [llength $reads] reads and [llength $writes] writes"
    }
    set mean {{values} {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}
    return [dict create read [apply $mean $reads] write [apply $mean $writes] \
        reads [llength $reads] writes [llength $writes] \
        current [expr {[split::charge $times $values $sums $first $last] / ($last - $first)}]]
}

# the table, in markdown; run names the corner and sample
proc split::table {results reference run} {
    set lines [list "Charge a cycle and mean current by supply group, phase 2 of the macro bench, $run (schematic)." ""]
    lappend lines "| group | holds | read (pC) | write (pC) | mean current (uA) |" "|---|---|---|---|---|"
    set total [dict create read 0.0 write 0.0 current 0.0]
    foreach {group about cells} $split::groups {
        if {![dict exists $results $group]} {
            continue
        }
        set row [dict get $results $group]
        lappend lines [format "| %s | %s | %.3f | %.3f | %.1f |" $group $about \
            [expr {[dict get $row read] * 1e12}] [expr {[dict get $row write] * 1e12}] [expr {[dict get $row current] * 1e6}]]
        foreach key {read write current} {
            dict set total $key [expr {[dict get $total $key] + [dict get $row $key]}]
        }
    }
    lappend lines [format "| total | | %.3f | %.3f | %.1f |" [expr {[dict get $total read] * 1e12}] \
        [expr {[dict get $total write] * 1e12}] [expr {[dict get $total current] * 1e6}]]
    lappend lines "" [format "The macro bench on one supply, same corner: %.1f uA." [expr {$reference * 1e6}]]
    return [join $lines \n]
}

proc split::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "split: $name is not set (run through signoff)"
    }
    return $::env($name)
}

# the bench: the macro bench as it is, for its deck and its current on one supply, then the copy
proc split::bench {root} {
    set dir [split::need SIGNOFF_DIR]
    set vdd [split::need SIGNOFF_VDD]
    set run [file tail $dir]

    if {[catch {exec tclsh [file join $root benches macro.tcl] pattern 2>@1} output]} {
        error "split: the macro bench failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {idd_ma errors cal_fail final_code} {
        if {![dict exists $figures $name]} {
            error "split: the macro bench printed no $name:\n$output"
        }
    }
    if {[dict get $figures errors] != 0 || [dict get $figures cal_fail] != 0} {
        error "split: the macro bench read [dict get $figures errors] errors, cal_fail [dict get $figures cal_fail]"
    }

    set levels [file join $dir split]
    set circuits [split::write_levels [file join $root spice] $levels]
    set groups [split::used_groups $circuits jasper_sram]
    set table [file join $dir supply.txt]
    set deck [split::deck [split::read_file [file join $dir macro.sp]] $circuits [file join $levels jasper_sram.spice] \
        $table [file join $dir split_waves.txt]]
    split::write_file [file join $dir split.sp] $deck
    cd $dir
    set status [catch {exec bash -c {ngspice -b split.sp > split.log 2>&1; code=$?; times > split_cpu.txt; exit $code} 2>@1} message]
    cd $root
    set log [split::read_file [file join $dir split.log]]
    set problems [regexp -all -inline -line {^.*(?:Error|ERROR|error:|Fatal|fatal error|Timestep too small|simulation\(s\) aborted|Unable to open|no such).*$} $log]
    if {$status || [llength $problems]} {
        error "split: ngspice failed on split.sp ([join [lrange $problems 0 3] {; }]) $message"
    }

    # the data values play no part in the cycles' edges and kinds
    set ops [pattern::operations 0]
    set reference_waves [waves::read [file join $dir waves.txt]]
    set split_waves [waves::read [file join $dir split_waves.txt]]
    set differences [split::compare $reference_waves $split_waves $ops $vdd {cal_fail}]
    if {$differences ne ""} {
        error "split: the copy on split supplies does not read as the macro bench did: $differences"
    }
    # both calibrate, but the code they settle on may differ by the simulator's step control
    set codes [split::compare $reference_waves $split_waves $ops $vdd {final_code first_pass_code}]

    set waves [waves::read $table]
    set edges [figures::edges $waves {clk v(clk)} $vdd [pattern::last_edge $ops]]
    set times [waves::column $waves time]
    set results [dict create]
    set sum 0.0
    foreach group $groups {
        set result [split::phase_charges $times [split::current $waves $group] $edges $ops]
        dict set results $group $result
        set sum [expr {$sum + [dict get $result current]}]
        # ngspice's own average over the same window, as a check on the integration
        if {![regexp -line "^supply_avg_$group\\s*=\\s*(\\S+)" $log -> average]} {
            error "split: ngspice printed no supply_avg_$group"
        }
        if {abs(-$average - [dict get $result current]) > 0.01 * abs($average) + 0.2e-6} {
            error "split: group $group averages [dict get $result current] A by integration and [expr {-$average}] A by ngspice"
        }
    }
    set reference [expr {[dict get $figures idd_ma] * 1e-3}]
    if {abs($sum - $reference) > $split::tolerance * $reference} {
        error "split: the groups draw [format %.4g $sum] A in all, the macro on one supply [format %.4g $reference] A"
    }

    set text [split::table $results $reference [string map {_ " "} $run]]
    if {$codes ne ""} {
        append text "\nThe two runs calibrated otherwise (macro bench against the copy): $codes."
    } else {
        append text "\nBoth runs calibrated to code [dict get $figures final_code] and read without error."
    }
    split::write_file [file join $root build supply_split_$run.md] "$text\n"
    split::write_file [file join $dir supply_split.md] "$text\n"
    puts $text
    foreach group $groups {
        set row [dict get $results $group]
        puts [format "%s_read_pc = %.4f" $group [expr {[dict get $row read] * 1e12}]]
        puts [format "%s_write_pc = %.4f" $group [expr {[dict get $row write] * 1e12}]]
        puts [format "%s_ua = %.2f" $group [expr {[dict get $row current] * 1e6}]]
    }
    puts [format "split_idd_ma = %.4f" [expr {$sum * 1e3}]]
    puts [format "idd_ma = %.4f" [dict get $figures idd_ma]]
    set times [split [string trim [split::read_file [file join $dir split_cpu.txt]]] \n]
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $times 1] -> um us sm ss]} {
        error "split: can't read the simulator's CPU time from '[lindex $times 1]'"
    }
    puts [format "split_cpu_s = %.1f" [expr {60 * $um + $us + 60 * $sm + $ss}]]
}

# the macro bench's waveform columns by role, as benches/macro.tcl names them
proc split::columns {} {
    set columns [dict create clk v(clk) rst_n v(rst_n) done v(done) fail v(fail)]
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set columns q$bit v(q$bit)
    }
    foreach pin {code0 code1 code2 code3 first0 first1 first2 first3 first4} {
        dict set columns $pin v($pin)
    }
    return $columns
}

# what differs between two runs of the macro bench: the calibration figures named, and Q at the
# end of every read; "" when nothing does
proc split::compare {reference copy ops vdd {names {cal_fail final_code first_pass_code cal_cycles}}} {
    set columns [split::columns]
    set found {}
    set edges {}
    foreach run [list $reference $copy] {
        lappend found [figures::calibration $run $columns $vdd [pattern::edge_time [dict get [lindex $ops 0] edge]]]
        lappend edges [figures::edges $run $columns $vdd [pattern::last_edge $ops]]
    }
    set differences {}
    foreach name $names {
        set values [lmap result $found {expr {[dict exists $result $name] ? [dict get $result $name] : "none"}}]
        if {[lindex $values 0] ne [lindex $values 1]} {
            lappend differences "$name [join $values { against }]"
        }
    }
    set bits 0
    foreach op $ops {
        if {[dict get $op kind] ne "R"} {
            continue
        }
        set next [expr {[dict get $op edge] + 1}]
        set levels {}
        foreach run [list $reference $copy] times $edges {
            lappend levels [figures::levels $run $columns q 16 [expr {[lindex $times $next] - $figures::sample_lead}] $vdd]
        }
        foreach a [lindex $levels 0] b [lindex $levels 1] {
            if {$a ne $b} {
                incr bits
            }
        }
    }
    if {$bits} {
        lappend differences "$bits bits read otherwise"
    }
    return [join $differences "; "]
}

# a group's source current in a table: ngspice heads it i(NAME) or NAME#branch
proc split::current {waves group} {
    set net [split::net $group]
    foreach name [list "i($net)" "$net#branch"] {
        if {[string tolower $name] in [dict get $waves names]} {
            return [waves::column $waves $name]
        }
    }
    error "split: no current of $net in the table (there are [dict get $waves names])"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    if {[catch {
        switch -- [lindex $::argv 0] {
            "" {
                split::bench $root
            }
            levels {
                if {[llength $::argv] != 2} {
                    error "usage: supply_split.tcl levels DIR"
                }
                set circuits [split::write_levels [file join $root spice] [lindex $::argv 1]]
                puts [lmap group [split::used_groups $circuits jasper_sram] {split::net $group}]
            }
            default {
                error "usage: supply_split.tcl ?levels DIR?"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
