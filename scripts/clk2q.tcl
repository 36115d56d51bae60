# clock-to-Q of the kit's dfxtp_1 by OpenSTA from the kit's Liberty nearest a corner, worst of rise
# and fall, at a 0.1 ns clock slew into 5 fF; the corner from SIGNOFF_PROCESS, SIGNOFF_VDD and
# SIGNOFF_TEMP, or three arguments. SI units.
#   tclsh scripts/clk2q.tcl ?process vdd temp?        seconds
#   tclsh scripts/clk2q.tcl lib ?process vdd temp?    the library used
namespace eval clk2q {
    variable cell sky130_fd_sc_hd__dfxtp_1
    variable slew_ns 0.1
    variable load_pf 0.005
}

# kit library nearest a corner: nearest temperature, then nearest supply, of the process's
# libraries; sf and fs (skewed, at low supply in this design) take the ss library at that
# temperature, the kit having no skewed standard-cell library
proc clk2q::corner_lib {process vdd temp {dir ""}} {
    if {$dir eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set dir [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    }
    switch -- $process {
        tt - ss - ff { set p $process }
        sf - fs { set p ss }
        default { error "clk2q: unknown process $process" }
    }
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "clk2q: corner needs numbers, not vdd \"$vdd\" temp \"$temp\""
    }
    set best ""
    foreach f [lsort [glob -nocomplain -directory $dir sky130_fd_sc_hd__${p}_*.lib]] {
        if {![regexp "^sky130_fd_sc_hd__${p}_(n?)(\\d+)C_(\\d)v(\\d+)\\.lib\$" [file tail $f] \
                -> neg t v1 v2]} {
            continue
        }
        set t [scan $t %d]
        if {$neg eq "n"} {
            set t [expr {-$t}]
        }
        set v [expr {double("$v1.$v2")}]
        set key [list [expr {abs($t - $temp)}] [expr {abs($v - $vdd)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $bkey 0] ||
            ([lindex $key 0] == [lindex $bkey 0] && [lindex $key 1] < [lindex $bkey 1])} {
            set best $f
            set bkey $key
        }
    }
    if {$best eq ""} {
        error "clk2q: no $p library in $dir"
    }
    return $best
}

proc clk2q::env_corner {} {
    foreach n {PROCESS VDD TEMP} {
        if {![info exists ::env(SIGNOFF_$n)] || $::env(SIGNOFF_$n) eq ""} {
            error "clk2q: SIGNOFF_$n is not set"
        }
    }
    return [list $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)]
}

# the flop alone: its clock pin at the slew from a port, Q into the load on a port
proc clk2q::session {lib netlist} {
    variable cell
    variable slew_ns
    variable load_pf
    return [join [list \
        "set_cmd_units -time ns -capacitance pF" \
        [list read_liberty $lib] \
        [list read_verilog $netlist] \
        "link_design arc" \
        "set_input_transition $slew_ns \[get_ports clk\]" \
        "set_load $load_pf \[get_ports q\]" \
        "report_dcalc -from flop/CLK -to flop/Q -digits 6"] \n]
}

# rise and fall delay and slew, ns, from report_dcalc's output; an error unless both edges are
# there for the cell, from the library, at the slew and load asked for
proc clk2q::parse {text lib} {
    variable cell
    variable slew_ns
    variable load_pf
    set name [file rootname [file tail $lib]]
    if {![regexp -line "^Library: (\\S+)\$" $text -> found] || $found ne $name} {
        error "clk2q: the report is not from $name"
    }
    if {![regexp -line "^Cell: (\\S+)\$" $text -> found] || $found ne $cell} {
        error "clk2q: the report is not for $cell"
    }
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set out [dict create]
    foreach {edge symbol} {rise ^ fall v} {
        set start [string first "CLK ^ -> Q $symbol\n" $text]
        if {$start < 0} {
            error "clk2q: no CLK ^ -> Q $symbol arc in the report"
        }
        set end [string first "\n......" $text $start]
        if {$end < 0} {
            error "clk2q: the CLK ^ -> Q $symbol arc is cut short"
        }
        set block [string range $text $start $end]
        # the point as printed, to its six decimals
        foreach {axis value} [list input_net_transition $slew_ns total_output_net_capacitance $load_pf] {
            set seen [regexp -all -inline -line "^\\S* *$axis = ($number)\$" $block]
            if {[llength $seen] != 4 || abs([lindex $seen 1] - $value) > 5.1e-7 || abs([lindex $seen 3] - $value) > 5.1e-7} {
                error "clk2q: the $edge arc is not read at $axis $value"
            }
        }
        foreach kind {Delay Slew} {
            set seen [regexp -all -inline -line "^$kind = (\\S+)\$" $block]
            if {[llength $seen] != 2 || ![regexp "^$number\$" [lindex $seen 1]]} {
                error "clk2q: no single $kind of the $edge arc"
            }
            dict set out $edge [string tolower $kind] [lindex $seen 1]
        }
    }
    return $out
}

# OpenSTA on one library; the parsed arcs
proc clk2q::arcs {lib} {
    variable cell
    if {![file isfile $lib] || ![file readable $lib]} {
        error "clk2q: no file $lib"
    }
    if {[auto_execok sta] eq ""} {
        error "clk2q: sta is not on PATH"
    }
    set netlist_channel [file tempfile netlist clk2q.v]
    puts $netlist_channel "module arc (clk, d, q);\n  input clk, d;\n  output q;\n  $cell flop (.CLK(clk), .D(d), .Q(q));\nendmodule"
    close $netlist_channel
    set script_channel [file tempfile script clk2q.tcl]
    puts $script_channel [session $lib $netlist]
    close $script_channel
    try {
        set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} text]
    } finally {
        file delete $netlist $script
    }
    if {$status} {
        error "clk2q: sta failed on $lib: $text"
    }
    return [parse $text $lib]
}

# worst of rise and fall, seconds
proc clk2q::delay {arcs} {
    return [expr {1e-9 * max([dict get $arcs rise delay], [dict get $arcs fall delay])}]
}

proc clk2q::main {argv} {
    if {[lindex $argv 0] eq "lib"} {
        set command lib
        set argv [lrange $argv 1 end]
    } else {
        set command delay
    }
    if {[llength $argv] == 3} {
        set corner $argv
    } elseif {[llength $argv] == 0} {
        set corner [env_corner]
    } else {
        error "usage: clk2q.tcl ?lib? ?process vdd temp?"
    }
    set lib [corner_lib {*}$corner]
    if {$command eq "lib"} {
        puts $lib
    } else {
        puts [format %.4e [delay [arcs $lib]]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {clk2q::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
