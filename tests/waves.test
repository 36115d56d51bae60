package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waves.tcl]

proc table_file {text} {
    return [makeFile $text table.txt]
}

test read-1 {a table reads into named columns} -body {
    set table [waves::read [table_file " time v(a) v(b)\n 0 0 1\n 1e-9 1.8 0.5\n 2e-9 0 0\n"]]
    list [dict get $table names] [waves::column $table v(b)]
} -result {{time v(a) v(b)} {1.0 0.5 0.0}}

test read-2 {a missing file fails} -body {
    waves::read /nonexistent/table.txt
} -returnCodes error -match glob -result {*no readable file*}

test read-3 {a row with a field too few fails} -body {
    waves::read [table_file " time v(a)\n 0 0\n 1e-9\n 2e-9 1\n"]
} -returnCodes error -match glob -result {*has 1 fields*}

test read-4 {a field that is no number fails} -body {
    waves::read [table_file " time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-5 {a table without a time column fails} -body {
    waves::read [table_file " v(a) v(b)\n 0 0\n 1 1\n 2 2\n"]
} -returnCodes error -match glob -result {*time column*}

test read-6 {time running backwards fails} -body {
    waves::read [table_file " time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*backwards*}

test read-7 {an unknown column fails} -body {
    waves::column [waves::read [table_file " time v(a)\n 0 0\n 1 1\n 2 2\n"]] v(c)
} -returnCodes error -match glob -result {*no column v(c)*}

test cross-1 {a rising crossing is interpolated} -body {
    waves::crossings {0 1 2 3} {0 0 1 1} 0.25 rise
} -result {1.25}

test cross-2 {rise and fall are told apart} -body {
    list [waves::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5 rise] [waves::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5 fall] \
        [waves::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5 both]
} -result {0.5 2.5 {0.5 2.5}}

test cross-3 {a window keeps only the crossings inside it} -body {
    waves::crossings {0 1 2 3 4 5} {0 1 0 1 0 1} 0.5 rise 1 5
} -result {2.5 4.5}

test cross-4 {an unknown direction fails} -body {
    waves::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test value-1 {a value between points is interpolated} -body {
    waves::value_at {0 1 2} {0 2 0} 1.5
} -result {1.0}

test value-2 {a time outside the table fails} -body {
    waves::value_at {0 1 2} {0 2 0} 3
} -returnCodes error -match glob -result {*outside*}

test bracket-1 {the samples either side of a time: between, on a sample, at both ends, one sample} -body {
    list [waves::bracket {0 1 2 3 4} 2.5] [waves::bracket {0 1 2 3 4} 1] [waves::bracket {0 1 2 3 4} 0] \
        [waves::bracket {0 1 2 3 4} 4] [waves::bracket {5} 5]
} -result {{2 3} {1 2} {0 1} {3 4} {0 0}}

test minimum-1 {the least value inside a window, ends interpolated} -body {
    list [waves::minimum {0 1 2 3} {1 0.2 0.4 1} 0.5 2.5] [format %.6g [waves::minimum {0 1 2 3} {1 0.2 0.4 1} 1.5 2.5]]
} -result {0.2 0.3}

cleanupTests
