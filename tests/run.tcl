# runs every tests/*.test in its own tclsh; exits non-zero if any test fails, is skipped or can't run
set here [file dirname [file normalize [info script]]]
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no tests found in $here"
    exit 1
}
foreach path $files {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        puts "$name: did not run to its summary\n$output"
        set failed 1
        continue
    }
    puts "$name: $total tests, $passed passed, $failures failed, $skipped skipped"
    if {$failures || $skipped || $total == 0} {
        puts $output
        set failed 1
    }
}
exit $failed
