# make setup-hold: the setup_hold bench (benches/setup_hold.tcl) at each corner named, JOBS runs at a
# time, nominal devices; writes the record doc/records/setup_hold.md, and exits non-zero after
# writing it when a run failed
# usage: tclsh scripts/setup_hold_record.tcl [-j JOBS] [-corners tt,ss_cold] [-record PATH] [-gather]
#   -gather: no runs; the record from the run folders that an earlier call left in build/setup_hold
set root [pwd]
source [file join $root scripts setup_hold.tcl]

set jobs 2
set corners {tt ss_cold}
set record [file join $root doc records setup_hold.md]
set config signoff/sram.toml
set gather [expr {"-gather" in $argv}]
foreach {option value} [lsearch -all -inline -not -exact $argv -gather] {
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
    set run [dict get $results $corner]
    set channel [open [file join $work $corner.log] w]
    puts $channel "setup_hold_record: commit [dict get $run commit]"
    puts -nonewline $channel $::output($corner)
    if {$failed} {
        puts $channel "setup_hold_record: the run failed"
    }
    close $channel
    dict set results $corner [judge $run $failed $::output($corner)]
    puts "setup_hold_record: $corner [expr {[dict exists [dict get $results $corner] failed] ? "failed: [dict get $results $corner failed]" : "done"}]"
    incr running -1
    launch
}

# a run with its figures, read from the bench's own output in its run folder, or with the reason
# that it failed
proc judge {run failed output} {
    global work
    set corner [dict get $run corner]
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
    return $run
}

if {$gather} {
    foreach corner $corners {
        set path [file join $work $corner.log]
        if {[catch {open $path} channel]} {
            puts stderr "setup_hold_record: no run of $corner to gather ($path)"
            exit 1
        }
        set output [read $channel]
        close $channel
        if {![regexp -line {^setup_hold_record: commit (.*)$} $output -> commit]} {
            puts stderr "setup_hold_record: $path names no commit"
            exit 1
        }
        set command [list signoff sim $config setup_hold --corner $corner --samples 0 -j 1 --out [file join $work $corner]]
        dict set results $corner [judge [dict create corner $corner command [join $command] commit $commit] \
            [string match "*setup_hold_record: the run failed*" $output] $output]
    }
} else {
    launch
    vwait finished
}

set runs [lmap corner $corners {dict get $results $corner}]
set stamp "[clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [join [lsort -unique [lmap run $runs {dict get $run commit}]] { and }]"
file mkdir [file dirname $record]
set channel [open $record w]
puts $channel [join [setup_hold::record $runs $stamp] \n]
close $channel
puts "setup_hold_record: wrote $record"
exit [expr {[llength [lmap run $runs {expr {[dict exists $run failed] ? 1 : [continue]}}]] > 0}]
