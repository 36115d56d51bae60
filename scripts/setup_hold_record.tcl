# make setup-hold: the setup_hold bench (benches/setup_hold.tcl) at each corner named, JOBS runs at a
# time, nominal devices; writes the record doc/records/setup_hold.md, and exits non-zero after
# writing it when a run failed
# usage: tclsh scripts/setup_hold_record.tcl [-j JOBS] [-corners tt,ss_cold] [-record PATH]
set root [pwd]
source [file join $root scripts setup_hold.tcl]

set jobs 2
set corners {tt ss_cold}
set record [file join $root doc records setup_hold.md]
set config signoff/sram.toml
foreach {option value} $argv {
    switch -- $option {
        -j {set jobs $value}
        -corners {set corners [split $value ,]}
        -record {set record $value}
        default {
            puts stderr "setup_hold_record: unknown option $option"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || ![llength $corners]} {
    puts stderr "setup_hold_record: -j takes a count and -corners a list, not '$jobs' and '$corners'"
    exit 2
}

# the commit that a run simulates, with a note where the simulated sources differ from it
proc commit {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        return unknown
    }
    if {[catch {exec git -C $::root status --porcelain --untracked-files=no -- spice cells benches scripts signoff} dirty] || $dirty ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

set work [file join build setup_hold]
file mkdir $work
set queue $corners
set running 0
set results [dict create]

proc launch {} {
    global queue running jobs work config
    while {$running < $jobs && [llength $queue]} {
        set corner [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set command [list signoff sim $config setup_hold --corner $corner --samples 0 -j 1 --out [file join $work $corner]]
        puts "setup_hold_record: start $corner"
        dict set ::results $corner [dict create corner $corner command [join $command] commit [commit]]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $corner]
        incr running
    }
    if {!$running} {
        set ::finished 1
    }
}

proc collect {channel corner} {
    global results running work
    append ::output($corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set channel [open [file join $work $corner.log] w]
    puts -nonewline $channel $::output($corner)
    close $channel
    set run [dict get $results $corner]
    if {$failed} {
        dict set run failed [lindex [split [string trim $::output($corner)] \n] end]
    } elseif {[catch {
        set path [file join $work $corner spec setup_hold $corner command.log]
        set log [open $path]
        set printed [read $log]
        close $log
        dict set run figures [setup_hold::figures $printed]
    } problem]} {
        dict set run failed $problem
    }
    dict set results $corner $run
    puts "setup_hold_record: $corner [expr {[dict exists $run failed] ? "failed: [dict get $run failed]" : "done"}]"
    incr running -1
    launch
}

launch
vwait finished

set runs [lmap corner $corners {dict get $results $corner}]
set stamp "[clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [join [lsort -unique [lmap run $runs {dict get $run commit}]] { and }]"
file mkdir [file dirname $record]
set channel [open $record w]
puts $channel [join [setup_hold::record $runs $stamp] \n]
close $channel
puts "setup_hold_record: wrote $record"
exit [expr {[llength [lmap run $runs {expr {[dict exists $run failed] ? 1 : [continue]}}]] > 0}]
