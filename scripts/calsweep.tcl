# make calsweep: the sweep bench (benches/sweep.tcl, every code 0..15) at every corner of the locked
# limits and at both extremes of supply and temperature of each process, nominal devices, JOBS runs
# at a time; gathers the per-code tables into doc/records/calsweep.csv, the guard of each point into
# calsweep_points.csv (which the short resolution bench reads its window from), the supply and
# temperature drift into calsweep_drift.csv, and draws the shmoo calsweep.png with ImageMagick
# usage: tclsh scripts/calsweep.tcl [-j JOBS] [-corners tt,ss_cold] [-records doc/records] [-gather|-missing]
#   -gather: no runs; gather the run folders that an earlier call left in build/calsweep
#   -missing: run only the points that have no run log in build/calsweep, and gather the others
set root [pwd]
source [file join $root scripts sweep_figures.tcl]
source [file join $root scripts limits.tcl]

set jobs 2
set gather 0
set missing 0
set only {}
set records [file join $root doc records]
set config signoff/sram.toml
set limits signoff/sram.limits.toml
set arguments $argv
if {"-gather" in $arguments} {
    set gather 1
    set arguments [lsearch -all -inline -not -exact $arguments -gather]
}
if {"-missing" in $arguments} {
    set missing 1
    set arguments [lsearch -all -inline -not -exact $arguments -missing]
}
if {$gather && $missing} {
    puts stderr "calsweep: -gather and -missing exclude each other"
    exit 2
}
foreach {option value} $arguments {
    switch -- $option {
        -j {set jobs $value}
        -corners {set only [split $value ,]}
        -records {set records $value}
        default {
            puts stderr "calsweep: unknown option $option"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "calsweep: -j takes a count, not '$jobs'"
    exit 2
}

set points [sweep::points [limits::corners $limits]]
set all [llength $points]
if {[llength $only]} {
    foreach name $only {
        if {$name ni [lmap point $points {dict get $point corner}]} {
            puts stderr "calsweep: no corner $name in $limits"
            exit 2
        }
    }
    set chosen {}
    foreach point $points {
        if {[dict get $point corner] in $only} {
            lappend chosen $point
        }
    }
    set points $chosen
}

proc label {point} {
    return "[dict get $point corner]_[dict get $point vdd]V_[dict get $point temp]C"
}

# the commit that a run simulates, with a note if the simulated sources differ from it; read when
# each run starts, since its deck is written from the sources as they are then
proc commit {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        return unknown
    }
    if {[catch {exec git -C $::root status --porcelain --untracked-files=no -- spice cells benches scripts signoff} dirty] || $dirty ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}
set commit [commit]
set launched [dict create]

set work [file join $root build calsweep]
file mkdir $work
set queue $points
set running 0
set results [dict create]

proc launch {} {
    global queue running jobs work config
    while {$running < $jobs && [llength $queue]} {
        set point [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set label [label $point]
        set command [list signoff sim $config sweep --corner [dict get $point corner] \
            --at vdd=[dict get $point vdd] --at temp=[dict get $point temp] --samples 0 -j 1 \
            --out [file join $work $label]]
        puts "calsweep: start $label"
        dict set ::launched $label [commit]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $label $point]
        dict set ::started $label [clock milliseconds]
        incr running
    }
    if {!$running} {
        set ::finished 1
    }
}

proc collect {channel label point} {
    global results running work
    append ::output($label) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set log [open [file join $work $label.log] w]
    puts $log "calsweep: commit [dict get $::launched $label]"
    puts -nonewline $log $::output($label)
    if {$failed} {
        puts $log "calsweep: the run failed"
    }
    close $log
    set seconds [expr {([clock milliseconds] - [dict get $::started $label]) / 1000.0}]
    set point [judge $label $point $failed $::output($label)]
    puts "calsweep: $label [dict get $point status] ([format %.0f $seconds] s)"
    dict set results $label $point
    incr running -1
    launch
}

# a point with its reads and CPU time, or with the reason that its run failed
proc judge {label point failed output} {
    global work
    dict set point status ok
    if {$failed} {
        dict set point status "run failed: [lindex [split [string trim $output] \n] end]"
    } else {
        set found [glob -nocomplain -directory [file join $work $label spec sweep] */sweep.csv]
        if {[llength $found] != 1} {
            dict set point status "run failed: [llength $found] sweep tables in its run folder"
        } elseif {[catch {dict set point reads [sweep::csv_read [lindex $found 0]]} problem]} {
            dict set point status "run failed: $problem"
        } elseif {![regexp {cpu_s=([0-9.]+)} $output -> cpu]} {
            dict set point status "run failed: no cpu_s printed"
        } else {
            dict set point cpu_s $cpu
        }
    }
    return $point
}

# a point that an earlier call ran, from its log and run folder
proc gathered {point} {
    global work results made_at
    set label [label $point]
    set path [file join $work $label.log]
    if {![file readable $path] && ![file isdirectory [file join $work $label]]} {
        dict set point status "not run"
        dict set results $label $point
        return
    }
    if {![file readable $path]} {
        dict set point status "run failed: no run folder log $path"
        dict set results $label $point
        return
    }
    set channel [open $path]
    set output [read $channel]
    close $channel
    set point [judge $label $point [string match "*calsweep: the run failed*" $output] $output]
    if {[regexp -line {^calsweep: commit (.*)$} $output -> made]} {
        lappend made_at $made
    } else {
        lappend made_at unknown
    }
    puts "calsweep: $label [dict get $point status] (gathered)"
    dict set results $label $point
}

set begin [clock milliseconds]
set made_at {}
if {$gather} {
    foreach point $points {
        gathered $point
    }
} else {
    if {$missing} {
        set queue {}
        foreach point $points {
            if {[file exists [file join $work [label $point].log]]} {
                gathered $point
            } else {
                lappend queue $point
            }
        }
    }
    if {[llength $queue]} {
        launch
        vwait finished
    }
    if {$missing} {
        lappend made_at {*}[dict values $launched]
    } else {
        set commit [join [lsort -unique [dict values $launched]] " and "]
    }
}
set wall [expr {([clock milliseconds] - $begin) / 1000.0}]

# the points in the order of the sweep, each with its calibration
set gathered {}
foreach point $points {
    set point [dict get $results [label $point]]
    if {[dict exists $point reads]} {
        if {[catch {dict set point calibration [sweep::calibration [dict get $point reads]]} problem]} {
            dict set point status "run failed: $problem"
            dict unset point reads
        }
    }
    lappend gathered $point
}

if {$gather || $missing} {
    set commit [expr {[llength $made_at] ? [join [lsort -unique $made_at] " and "] : "none (no run gathered)"}]
}
set stamp "[clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit $commit"
set covered [sweep::coverage $gathered $all]
set source "make calsweep (scripts/calsweep.tcl, benches/sweep.tcl through signoff sim sweep --samples 0)"
file mkdir $records

# a figure of a dict, or - where it is absent
proc shown {figures key} {
    return [expr {[dict exists $figures $key] ? [number [dict get $figures $key]] : "-"}]
}

proc number {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format %.6g $value]
    }
    return $value
}

set lines [list "# generated by $source: schematic, nominal devices, $covered, $stamp"]
set header 1
foreach point $gathered {
    if {![dict exists $point reads]} {
        continue
    }
    set prefix [dict create corner [dict get $point corner] process [dict get $point process] \
        vdd [dict get $point vdd] temp [dict get $point temp]]
    set table [sweep::csv_lines [dict get $point reads] $prefix]
    if {$header} {
        lappend lines [lindex $table 0]
        set header 0
    }
    lappend lines {*}[lrange $table 1 end]
}
set channel [open [file join $records calsweep.csv] w]
puts $channel [join $lines \n]
close $channel

set figures {first_pass_code cal_code cal_fail dv_first_mv dv_cal_mv guard_mv code_split_mv code_split_max_mv sae_minus_wl_below_ps read_swing_mv wl_close_ps access_ns errors}
set lines [list "# generated by $source: the guard at each point, $covered, $stamp"]
lappend lines [join [concat corner process vdd temp extreme status $figures cpu_s] ,]
foreach point $gathered {
    set line [list [dict get $point corner] [dict get $point process] [dict get $point vdd] [dict get $point temp] \
        [dict get $point extreme] [string map {, ;} [dict get $point status]]]
    set calibration [expr {[dict exists $point calibration] ? [dict get $point calibration] : {}}]
    if {[dict exists $calibration dv_cal_mv] && [dict exists $calibration dv_first_mv]} {
        dict set calibration guard_mv [expr {[dict get $calibration dv_cal_mv] - [dict get $calibration dv_first_mv]}]
    }
    foreach figure $figures {
        lappend line [expr {[dict exists $calibration $figure] ? [number [dict get $calibration $figure]] : ""}]
    }
    lappend line [expr {[dict exists $point cpu_s] ? [dict get $point cpu_s] : ""}]
    lappend lines [join $line ,]
}
set channel [open [file join $records calsweep_points.csv] w]
puts $channel [join $lines \n]
close $channel

set pairs [sweep::drift_pairs $gathered]
set lines [list "# generated by $source: the code calibrated at one extreme read at the other, $covered, $stamp"]
set worst ""
if {[llength $pairs]} {
    set worst [sweep::worst_pair $pairs]
}
lappend lines {*}[sweep::drift_lines $pairs]
set channel [open [file join $records calsweep_drift.csv] w]
puts $channel [join $lines \n]
close $channel

# the shmoo: a row a point, a column a code; green where both words read right, red where not, grey
# where the run failed or did not run; the least split over both words in each cell, the calibrated code framed
set cell 56
set row 24
set left 190
set top 46
set width [expr {$left + 16 * $cell + 10}]
set height [expr {$top + [llength $gathered] * $row + 28}]
set draw [list magick -size ${width}x$height xc:white -font DejaVu-Sans -pointsize 12 -fill black \
    -draw "text 10,18 'calsweep: word 15 read at each forced code; least BL - BLB at SAE (mV) over AAAA and 5555'" \
    -draw "text 10,34 'green: both words read right; red: not; frame: calibrated code (first pass by the search + 2)'"]
for {set code 0} {$code < 16} {incr code} {
    lappend draw -draw "text [expr {$left + $code * $cell + 22}],[expr {$top - 2}] '$code'"
}
set y $top
foreach point $gathered {
    lappend draw -fill black -draw "text 8,[expr {$y + 17}] '[dict get $point corner] [dict get $point vdd] V [dict get $point temp] C'"
    if {![dict exists $point reads]} {
        lappend draw -fill #c8c8c8 -draw "rectangle $left,$y [expr {$left + 16 * $cell}],[expr {$y + $row - 2}]" \
            -fill black -draw "text [expr {$left + 8}],[expr {$y + 17}] '[expr {[dict get $point status] eq "not run" ? "not run" : "run failed"}]'"
        incr y $row
        continue
    }
    set calibration [dict get $point calibration]
    for {set code 0} {$code < 16} {incr code} {
        set reads [sweep::at_code [dict get $point reads] $code]
        set x [expr {$left + $code * $cell}]
        set colour [expr {[sweep::passes $reads] ? "#a6dba0" : "#f1a7a7"}]
        lappend draw -fill $colour -stroke none -draw "rectangle $x,$y [expr {$x + $cell - 2}],[expr {$y + $row - 2}]"
        set dv [sweep::worst $reads dv_bl_mv min]
        set text [expr {$dv eq "" ? "-" : [format %.0f $dv]}]
        lappend draw -fill black -draw "text [expr {$x + 8}],[expr {$y + 17}] '$text'"
        if {[dict exists $calibration cal_code] && [dict get $calibration cal_code] == $code} {
            lappend draw -fill none -stroke black -strokewidth 2 -draw "rectangle [expr {$x + 1}],[expr {$y + 1}] [expr {$x + $cell - 3}],[expr {$y + $row - 3}]" -stroke none -strokewidth 1
        }
    }
    incr y $row
}
lappend draw -fill black -draw "text 10,[expr {$y + 18}] '$covered, schematic, nominal devices, $stamp'"
lappend draw -define png:exclude-chunks=date,time PNG8:[file join $records calsweep.png]
if {[catch {exec {*}$draw} problem]} {
    puts stderr "calsweep: magick failed: $problem"
    exit 1
}

puts ""
puts [format "%-24s %-6s %5s %4s %8s %8s %8s %8s %7s" point status first cal dv_first dv_cal guard split cpu_s]
set failures 0
foreach point $gathered {
    set c [expr {[dict exists $point calibration] ? [dict get $point calibration] : {}}]
    set status [expr {[dict get $point status] eq "ok" ? "ok" : "FAILED"}]
    if {$status ne "ok"} {
        incr failures
    }
    set guard [expr {[dict exists $c dv_cal_mv] && [dict exists $c dv_first_mv] ? [format %.1f [expr {[dict get $c dv_cal_mv] - [dict get $c dv_first_mv]}]] : "-"}]
    puts [format "%-24s %-6s %5s %4s %8s %8s %8s %8s %7s" [label $point] $status [shown $c first_pass_code] \
        [shown $c cal_code] [shown $c dv_first_mv] [shown $c dv_cal_mv] $guard [shown $c code_split_mv] \
        [expr {[dict exists $point cpu_s] ? [dict get $point cpu_s] : "-"}]]
}
puts ""
foreach pair $pairs {
    set text "drift [dict get $pair process]: code found at [dict get $pair from]"
    if {[dict exists $pair code]} {
        append text " ([dict get $pair code])"
    } else {
        append text " (none)"
    }
    append text " read at [dict get $pair to]: "
    if {[dict exists $pair pass]} {
        append text "[expr {[dict get $pair pass] ? "pass" : "FAIL"}], [dict get $pair errors] errors"
        if {[dict exists $pair dv_mv]} {
            append text ", least split [format %.1f [dict get $pair dv_mv]] mV"
        }
    } else {
        append text "not measured"
    }
    puts $text
}
if {$worst ne ""} {
    puts "worst pair: [dict get $worst process], calibrated at [dict get $worst from] extreme, read at the [dict get $worst to] one"
} elseif {[llength $pairs]} {
    puts "worst pair: none (no pair was measured)"
} else {
    puts "worst pair: none (no process has both extremes in this run)"
}
puts "records: [file join $records calsweep.csv], calsweep_points.csv, calsweep_drift.csv, calsweep.png"
if {!$gather} {
    puts "wall time [format %.0f $wall] s for [llength $points] points at $jobs a time"
}
if {$failures} {
    puts stderr "calsweep: $failures of [llength $points] points failed to run (recorded as such)"
    exit 1
}
