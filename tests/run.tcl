package require tcltest 2.5

# each test file runs in its own tclsh; a file that fails or dies counts as a failure
tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test
if {[tcltest::runAllTests]} {
    exit 1
}
