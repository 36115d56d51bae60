# runs every tests/*.test with tcltest, each in its own interpreter, from the project root;
# exits non-zero when a test fails, a file errors, or no test ran
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

tcltest::configure -testdir $here -file *.test -notfile {} -tmpdir [file join $here cases] {*}$argv

# keep the totals before cleanupTests clears them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    array set ::totals [array get numTests]
}

set failed [tcltest::runAllTests]
if {![info exists ::totals(Total)] || $::totals(Total) == 0} {
    puts "no test ran"
    exit 1
}
puts "$::totals(Passed) passed, $::totals(Failed) failed, $::totals(Skipped) skipped"
# a skip counts as a failure unless a subset was asked for
exit [expr {$failed || $::totals(Failed) > 0 || ($::totals(Skipped) > 0 && [llength $argv] == 0)}]
