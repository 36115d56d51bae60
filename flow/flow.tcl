# the controller through the stock flow (flow/config.mk), read back at each corner (flow/report.tcl)
#   tclsh flow/flow.tcl
# runs in $SIGNOFF_DIR/orfs under signoff, else build/flow, emptied first
namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cores 2
    variable corners {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TYPICAL_LIB_FILE}
}
source [file join $flow::root scripts deck.tcl]

# a plain decimal number; Tcl's own test takes Inf and NaN too
proc flow::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# values of "NAME: value" lines, as the flow's print-NAME targets write them
proc flow::make_vars {text names} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} {
            dict set out $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $out $name] || [dict get $out $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $out
}

# the parts of a report session's output, each after its "flow-report NAME" line
proc flow::sections {text} {
    set out [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^flow-report (\S+)$} $line -> name]} {
            dict set out $name ""
        } elseif {$name ne ""} {
            dict append out $name "$line\n"
        }
    }
    if {![dict exists $out end]} {
        error "the report session stopped before its end"
    }
    return $out
}

proc flow::section {sections name} {
    if {![dict exists $sections $name]} {
        error "the report has no $name section"
    }
    return [dict get $sections $name]
}

# check_setup prints nothing when every register is clocked and every path constrained
proc flow::setup_clean {text} {
    set text [string trim $text]
    if {$text ne ""} {
        error "check_setup: $text"
    }
    return 1
}

# worst slack of one kind (max: setup, min: hold), ns
proc flow::slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] worst $kind slack lines in the report"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "worst $kind slack is '$value', not a number"
    }
    return $value
}

# the derates as written back: 5% early and late on every delay, nothing else
proc flow::derate_ok {sdc} {
    set found [dict create]
    foreach line [regexp -all -inline -line {^set_timing_derate.*$} $sdc] {
        if {![regexp {^set_timing_derate -(early|late) ([0-9.]+)$} $line -> kind value]} {
            error "unexpected derate: $line"
        }
        dict set found $kind $value
    }
    foreach {kind value} {early 0.95 late 1.05} {
        if {![dict exists $found $kind] || abs([dict get $found $kind] - $value) > 1e-6} {
            error "the constraints lack the $kind derate of $value"
        }
    }
    return 1
}

# logic cells and their area from report_cell_usage: every row but fill and tap cells
proc flow::cell_usage {text} {
    if {![regexp -line {^Cell type report:\s+Count\s+Area\s*$} $text]} {
        error "no cell type report"
    }
    set cells 0
    set area 0.0
    set sum_count 0
    set sum_area 0.0
    set rows 0
    set total ""
    foreach {- name count size} [regexp -all -inline -line {^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$} $text] {
        if {$name eq "Total"} {
            set total [list $count $size]
            continue
        }
        incr rows
        incr sum_count $count
        set sum_area [expr {$sum_area + $size}]
        if {$name ni {"Fill cell" "Tap cell"}} {
            incr cells $count
            set area [expr {$area + $size}]
        }
    }
    if {$total eq "" || $cells == 0} {
        error "the cell type report has no Total row or no logic cells"
    }
    if {$sum_count != [lindex $total 0] || abs($sum_area - [lindex $total 1]) > 0.01 * $rows} {
        error "the cell type report's rows ($sum_count, $sum_area) do not add up to its Total ($total)"
    }
    return [dict create cells $cells area_um2 [format %.2f $area]]
}

# total power from report_power, microwatts
proc flow::power_uw {text} {
    if {![regexp -line {Power \(Watts\)\s*$} $text]} {
        error "no power report in watts"
    }
    set number {[-+]?[0-9.]+(?:[eE][-+]?\d+)?}
    set found [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[0-9.\]+%\\s*\$" $text]
    if {[llength $found] != 5} {
        error "no single Total row in the power report"
    }
    return [expr {[lindex $found 4] * 1e6}]
}

# the detailed router's final violations, as report.tcl reads them from the odb
proc flow::route_violations {text} {
    set found [regexp -all -inline -line {^route violations (\d+)$} $text]
    if {[llength $found] != 2} {
        error "no record of the detailed router's violations in the routed database"
    }
    return [lindex $found 1]
}

# the least of several slacks
proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "slack '$value' is not a number"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

proc flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a command with its output in LOG and bash's times in CPU; its CPU seconds
proc flow::run {dir log cpu command} {
    set status [catch {exec bash -c {cd "$1" && "${@:4}" > "$2" 2>&1; code=$?; times > "$3"; exit $code} \
                           bash $dir $log $cpu {*}$command 2>@1} message]
    if {$status} {
        set tail ""
        catch {set tail [join [lrange [split [read_text [file join $dir $log]] \n] end-25 end] \n]}
        error "[lindex $command 0] failed ($message), see [file join $dir $log]:\n$tail"
    }
    return [deck::cpu_seconds [file join $dir $cpu]]
}

proc flow::main {} {
    variable root
    variable cores
    variable corners
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not name the stock flow's folder"
    }
    foreach tool {make openroad yosys bash} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                  WORK_HOME=$work NUM_CORES=$cores]

    set names {RESULTS_DIR LOG_DIR CONTROLLER_SDC SLOW_LIB_FILES FAST_LIB_FILES TYPICAL_LIB_FILE}
    set vars [make_vars [exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1] $names]
    foreach {corner name} $corners {
        if {![file isfile [dict get $vars $name]]} {
            error "no $corner library [dict get $vars $name]"
        }
    }

    # the stock flow to the final report, which writes 6_final.odb and its extraction
    set start [clock milliseconds]
    set cpu [run $work flow.log flow_cpu.txt \
                 [concat $make [list [file join [dict get $vars LOG_DIR] 6_report.log]]]]

    # one session a corner
    set ::env(FLOW_RESULTS) [dict get $vars RESULTS_DIR]
    set ::env(CONTROLLER_SDC) [dict get $vars CONTROLLER_SDC]
    set reports [dict create]
    foreach {corner name} $corners {
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_LIBERTY) [dict get $vars $name]
        set ::env(FLOW_SDC_OUT) [file join $work report_$corner.sdc]
        set cpu [expr {$cpu + [run $work report_$corner.log report_${corner}_cpu.txt \
                                   [list openroad -exit -no_init -threads 1 [file join $root flow report.tcl]]]}]
        set sections [sections [read_text [file join $work report_$corner.log]]]
        setup_clean [section $sections check_setup]
        derate_ok [read_text $::env(FLOW_SDC_OUT)]
        dict set reports $corner $sections
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set figures [dict create]
    set typical [dict get $reports typical]
    dict set figures route_violations [route_violations [section $typical route]]
    foreach {figure kind} {setup max hold min} {
        set values {}
        foreach corner {slow fast} {
            set value [slack [section [dict get $reports $corner] slack] $kind]
            dict set figures ${figure}_slack_${corner}_ns $value
            lappend values $value
        }
        dict set figures ${figure}_slack_ns [worst $values]
    }
    set usage [cell_usage [section $typical cells]]
    dict set figures area_um2 [dict get $usage area_um2]
    dict set figures cells [dict get $usage cells]
    dict set figures power_uw [format %.1f [power_uw [section $typical power]]]
    dict set figures wall_s [format %.0f $wall]
    dict set figures cpu_s [format %.0f $cpu]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
