# scripts/limits.tcl: the corners of a limits file
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts limits.tcl]

set limits {kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_cold"          # slow and cold
process = "ss"
vdd = 1.62
temp = -40
res = "high"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "x"
}

# the error of a limits file with the text of the test's file, the file's path left out
proc fails {text} {
    set path [makeFile $text limits.toml]
    if {![catch {limits::corners $path} problem]} {
        return "no error"
    }
    return [string map [list $path LIMITS] $problem]
}

test limits-1 {the corners of a limits file, each with its own keys, in order; other tables left out} -body {
    lmap corner [limits::corners [makeFile $limits limits.toml]] {dict values $corner}
} -result {{tt tt 1.8 25} {ss_cold ss 1.62 -40 high} {fs_hot fs 1.62 85} {ff_hot ff 1.98 85}}

test limits-2 {a corner without a temperature fails, named by the line of its table} -body {
    fails [string map [list "temp = 85\n\n\[\[corner\]\]" "\n\[\[corner\]\]"] $limits]
} -result {limits: LIMITS: the corner at line 15 has no temp}

test limits-3 {a supply that is no number fails} -body {
    fails [string map {"vdd = 1.8" "vdd = high"} $limits]
} -result {limits: LIMITS line 5: vdd is not a number in 'vdd = high'}

test limits-4 {a line that is no key and value fails} -body {
    fails [string map {"vdd = 1.8" "vdd 1.8"} $limits]
} -result {limits: LIMITS line 5: can't read 'vdd 1.8'}

test limits-5 {a file with no corner fails} -body {
    fails "kind = \"models\"\n"
} -result {limits: LIMITS has no corners}

test limits-6 {a process that is no string fails} -body {
    fails [string map {{process = "tt"} {process = tt}} $limits]
} -result {limits: LIMITS line 4: process is not a string in 'process = tt'}

test limits-7 {a process that is not the kit's fails} -body {
    fails [string map {{process = "fs"} {process = "nokit"}} $limits]
} -result {limits: LIMITS: corner fs_hot: unknown process nokit}

test limits-8 {a missing file fails} -body {
    list [catch {limits::corners /nonexistent/limits.toml} problem] $problem
} -result {1 {limits: no readable file /nonexistent/limits.toml}}

test limits-9 {the project's limits file gives the five locked corners} -body {
    lmap corner [limits::corners signoff/sram.limits.toml] {dict get $corner name}
} -result {tt ss_cold ff_hot sf_cold fs_hot}

cleanupTests
