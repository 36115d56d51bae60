package require tcltest
namespace import ::tcltest::*
set ::column_deck_procs 1
source [file join [file dirname [file normalize [info script]]] .. benches column_deck.tcl]

# One read judged on ideal waveforms at a strobe of 300 ps: SAE rises through 0.9 V at 1.025 ns,
# so the strobe falls at 1.325 ns. One of SO and SOB (side) falls from 1.8 V to low between fall0 and
# fall1 ns, the other stays at 1.8 V. Gives the read's figures as name value pairs; a figure
# that ngspice could not measure stays as ngspice printed it.
proc judge {data side fall0 fall1 {low 0} {sae 1}} {
    set falling "pwl(0 1.8 ${fall0}n 1.8 ${fall1}n $low)"
    set other [expr {$side eq "so" ? "sob" : "so"}]
    set lines [list "read judged on ideal waveforms" ".param vdd=1.8" \
        "vsae sae 0 pwl(0 0 1n 0 1.05n [expr {$sae ? 1.8 : 0}])" \
        "v$side $side 0 $falling" "v$other $other 0 1.8" \
        {*}[strobe_lines sae_d 0.30] {*}[read_lines 1 0.0 $data] ".tran 5p 3n" ".end"]
    set deck [makeFile [join $lines \n] column_read.sp]
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(sep1|e1)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                set value [format %.3f $value]
            }
            lappend figures $name $value
        }
    }
    return $figures
}

test read-1 {a 1 read as SO high and SOB low is right} -body {
    judge 1 sob 1.10 1.20
} -result {sep1 1.800 e1 0.000}

test read-2 {a 0 read as the same SO high and SOB low is wrong: the sign follows the data} -body {
    judge 0 sob 1.10 1.20
} -result {sep1 -1.800 e1 1.000}

test read-3 {a 0 read as SO low and SOB high is right} -body {
    judge 0 so 1.10 1.20
} -result {sep1 1.800 e1 0.000}

test strobe-1 {SOB down 225 ps after SAE is in time for a 300 ps strobe, not for one of 150 ps} -body {
    judge 1 sob 1.20 1.25
} -result {sep1 1.800 e1 0.000}

test strobe-2 {SOB falling only 375 ps after SAE is too late for a 300 ps strobe, not for one of 600 ps} -body {
    judge 1 sob 1.40 1.45
} -result {sep1 0.000 e1 1.000}

test strobe-3 {a pair apart by less than half the supply at the strobe is a wrong bit} -body {
    judge 1 sob 1.10 1.20 1.0
} -result {sep1 0.800 e1 1.000}

test strobe-4 {a pair just past half the supply is a right bit} -body {
    judge 1 sob 1.10 1.20 0.85
} -result {sep1 0.950 e1 0.000}

test missing-1 {with no SAE edge there is no strobe: the read's figures fail, never count as right} -body {
    judge 1 sob 1.10 1.20 0 0
} -result {sep1 failed e1 failed}

test lines-1 {a strobe line's node and delay are the ones asked for} -body {
    lsearch -inline [strobe_lines sae_b 0.60] {tsae_b *}
} -result {tsae_b sae_b_t 0 sae_b 0 z0=1k td=600p}

test lines-2 {a figure at another strobe reads that strobe's node, signed by the data} -body {
    list [lindex [sep_lines sae_b bud 3 9.0 0] 0] [lindex [sep_lines sae_b bud 3 9.0 0] 1] \
        [lindex [sep_lines sae_b bud 3 9.0 1] 1]
} -result {{.meas tran budd3 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=9.000n} {.meas tran bud3 param='-budd3'} {.meas tran bud3 param='budd3'}}

test deck-1 {the deck as typed out decides each read 600 ps after SAE and prints the 300 ps budget} -body {
    set channel [open benches/column.sp]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^tsae_d sae_d_t 0 sae_d 0 z0=1k td=600p$} $text] \
        [regexp -all -line {^tsae_b sae_b_t 0 sae_b 0 z0=1k td=300p$} $text] \
        [regexp -all -line {^\.meas tran e\d+ param='sep\d+ > vdd/2 \? 0 : 1'$} $text]
} -result {1 1 34}

cleanupTests
