# read-path model at one corner: each block's short bench, the parameters fitted to them, the model
# in Icarus, and the transistors' own read of word 15 at the calibrated code of the calsweep record
# usage (as a signoff command bench): tclsh benches/model.tcl [RECORD]
#   RECORD: default doc/records/calsweep_points.csv
set root [pwd]
source [file join $root scripts sweep_figures.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts model_fit.tcl]

set record [file join $root doc records calsweep_points.csv]
if {[llength $argv] == 1} {
    set record [lindex $argv 0]
} elseif {[llength $argv]} {
    puts stderr "model: usage: tclsh benches/model.tcl \[RECORD\]"
    exit 2
}

if {[catch {deck::need SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_PROCESS \
        SIGNOFF_TEMP} values]} {
    puts stderr "model: $values"
    exit 2
}
lassign $values dir header netlist vdd corner process temp

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc deck_start {path title} {
    global header netlist vdd
    set deck [open $path w]
    puts $deck "* $title"
    puts $deck ".include \"$header\""
    puts $deck ".include \"$netlist\""
    puts $deck "vdd vdd 0 $vdd"
    return $deck
}

proc deck_end {deck stop step vectors table} {
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "save [join $vectors]"
    puts $deck "tran $step $stop"
    puts $deck [join [deck::wrdata $table $vectors] \n]
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# ngspice on NAME.sp in the folder BENCH, its CPU time added to the bench's: the table NAME.txt
proc simulate {bench name} {
    set run [deck::run $bench $name.sp]
    set ::cpu [expr {$::cpu + [dict get $run cpu_s]}]
    return [waves::read [file join $bench $name.txt]]
}

proc crossing {table name level direction {from -1e30}} {
    set times [waves::column $table time]
    set found [waves::crossings $times [waves::column $table $name] $level $direction $from]
    if {![llength $found]} {
        error "$name never crosses $level going $direction"
    }
    return [lindex $found 0]
}

if {[catch {sweep::recorded_first $record $process $vdd $temp} first]} {
    fail $first
}
set cal [expr {min($first + 2, 15)}]
set cpu 0.0

# delay line: DLIN to TAP at every code, each line from its own buffer, TAP and TAPB into the
# timing block's nand inputs as in delay_line.sp
set bench [file join $dir taps]
file mkdir $bench
set deck [deck_start [file join $bench taps.sp] "read-path model: delay-line taps ($corner)"]
puts $deck ".option reltol=1e-4"
puts $deck "vin src 0 pulse(0 $vdd 1n 100p 100p 4n 8n)"
set vectors {}
for {set code 0} {$code < 16} {incr code} {
    set bits {}
    foreach bit {0 1 2 3} {
        lappend bits [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    puts $deck "xdrv$code src 0 0 vdd vdd dlin$code sky130_fd_sc_hd__buf_2"
    puts $deck "xdl$code dlin$code [join $bits] tap$code tapb$code vdd 0 delay_line"
    puts $deck "xn$code tap$code dlin$code 0 0 vdd vdd n$code sky130_fd_sc_hd__nand2_2"
    puts $deck "xnb$code tapb$code dlin$code 0 0 vdd vdd nb$code sky130_fd_sc_hd__nand2_2"
    lappend vectors v(dlin$code) v(tap$code)
}
deck_end $deck 6n 20p $vectors [file join $bench taps.txt]
if {[catch {
    set table [simulate $bench taps]
    set taps {}
    for {set code 0} {$code < 16} {incr code} {
        set start [crossing $table v(dlin$code) [expr {$vdd / 2}] rise]
        lappend taps [expr {[crossing $table v(tap$code) [expr {$vdd / 2}] rise $start] - $start}]
    }
} problem]} {
    fail "delay-line taps: $problem"
}

# sense amplifier and output latch: one column's read path from a held split, as sense_amp.sp
# builds it; positive splits for the resolve time and the latch, both signs for the offset
set resolve_splits {0.005 0.01 0.02 0.05 0.1 0.2}
set offset_splits {}
foreach size {0.0005 0.001 0.002 0.004 0.008 0.012 0.016 0.024 0.032 0.048 0.064 0.096 0.128 0.192} {
    lappend offset_splits $size -$size
}
set splits [concat $resolve_splits $offset_splits]
set bench [file join $dir sense]
file mkdir $bench
set deck [deck_start [file join $bench sense.sp] "read-path model: sense amplifier and output latch ($corner)"]
puts $deck ".subckt sa_slice vdd sae_src so sob sae q dv=0"
puts $deck "vbl bls 0 pwl(0 $vdd 0.2n $vdd 0.4n {$vdd-max(0,-dv)})"
puts $deck "vblb blbs 0 pwl(0 $vdd 0.2n $vdd 0.4n {$vdd-max(0,dv)})"
puts $deck "rbl bls bl 5k"
puts $deck "rblb blbs blb 5k"
puts $deck "cbl bl 0 25f"
puts $deck "cblb blb 0 25f"
puts $deck "xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2"
puts $deck "xoriso sae 0 0 0 vdd vdd iso sky130_fd_sc_hd__or2_2"
puts $deck "xsa bl blb sae iso so sob vdd 0 sense_amp"
puts $deck "xol so sob sae q vdd 0 out_latch"
puts $deck "xbq q 0 0 vdd vdd qx sky130_fd_sc_hd__buf_2"
puts $deck "cq q 0 10f"
puts $deck ".ends"
puts $deck "vsae sae_src 0 pwl(0 0 1.0n 0 1.1n $vdd)"
set vectors {}
set ics {}
foreach split $splits {
    set index [llength $ics]
    puts $deck "xs$index vdd sae_src so$index sob$index sae$index q$index sa_slice dv=$split"
    lappend ics "v(q$index)=0"
    lappend vectors v(sae$index) v(so$index) v(sob$index) v(q$index)
}
puts $deck ".ic [join $ics]"
deck_end $deck 3n 10p $vectors [file join $bench sense.txt]
if {[catch {
    set table [simulate $bench sense]
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set so_splits {}
    set resolves {}
    set latches {}
    set outcomes [dict create]
    set index -1
    foreach split $splits {
        incr index
        set sae [crossing $table v(sae$index) $half rise]
        set so [waves::column $table v(so$index)]
        set sob [waves::column $table v(sob$index)]
        if {$index < [llength $resolve_splits]} {
            lappend so_splits [expr {1e3 * ([waves::value_at $times $so $sae] - [waves::value_at $times $sob $sae])}]
            set fall [crossing $table v(sob$index) $half fall $sae]
            lappend resolves [expr {$fall - $sae}]
            lappend latches [expr {[crossing $table v(q$index) $half rise $fall] - $fall}]
        } else {
            set won [expr {([lindex $so end] > [lindex $sob end]) == ($split > 0)}]
            dict set outcomes $split $won
        }
    }
    set v_os [expr {1e3 * [model::offset $outcomes]}]
    set v_ref 100.0
    lassign [model::resolve_fit $so_splits $resolves $v_ref] t_sa tau_sa
    set t_latch [lindex [lsort -real $latches] [expr {[llength $latches] / 2}]]
} problem]} {
    fail "sense amplifier: $problem"
}

# cell read current: one cell storing 0, wordline and bitlines at the supply
set bench [file join $dir cell]
file mkdir $bench
set deck [deck_start [file join $bench cell.sp] "read-path model: cell read current ($corner)"]
puts $deck "vwl wl 0 $vdd"
puts $deck "vbl bl 0 $vdd"
puts $deck "vblb blb 0 $vdd"
puts $deck "xc bl blb wl vdd 0 bitcell"
puts $deck ".ic v(xc.q)=0 v(xc.qb)=$vdd"
deck_end $deck 1n 10p {i(vbl)} [file join $bench cell.txt]
if {[catch {
    set table [simulate $bench cell]
    set i_cell [expr {-1e6 * [lindex [waves::column $table i(vbl)] end]}]
    if {$i_cell <= 0} {
        error "no read current ($i_cell uA)"
    }
} problem]} {
    fail "cell current: $problem"
}

# the core: word 15 read both ways at the calibrated code, and at code 15, whose long wordline
# gives the bitline's slew and the isolation's lag; the calibrated code's reads are the
# transistors' figures, never the model's
set bench [file join $dir core]
file mkdir $bench
set env(SIGNOFF_DIR) $bench
if {[catch {exec tclsh [file join $root benches sweep.tcl] codes $cal 15 2>@1} output]} {
    fail "core read: $output"
}
set env(SIGNOFF_DIR) $dir
if {![regexp {cpu_s = ([0-9.]+)} $output -> core_cpu]} {
    fail "core read printed no cpu_s: $output"
}
set cpu [expr {$cpu + $core_cpu}]
if {[catch {
    set reads [sweep::csv_read [file join $bench sweep.csv]]
    set at_cal [sweep::at_code $reads $cal]
    set at_top [sweep::at_code $reads 15]
    set access 0.0
    set split 1e9
    set errors 0
    foreach read $at_cal {
        incr errors [dict get $read errors]
        if {[dict exists $read access_ns]} {
            set access [expr {max($access, [dict get $read access_ns])}]
        }
        if {![dict exists $read dv_bl_mv]} {
            error "the transistors' read of [dict get $read word] at code $cal has no split at SAE"
        }
        set split [expr {min($split, abs([dict get $read dv_bl_mv]))}]
    }
    set sums [dict create clk_wl_ps 0 clk_sae_ps 0 wl_close_ps 0 slew 0 start 0 k 0 tau 0 edge 0]
    set table [waves::read [file join $bench waves.txt]]
    set times [waves::column $table time]
    set clock [waves::column $table v(clk)]
    foreach read $at_top {
        foreach name {clk_wl_ps clk_sae_ps wl_close_ps} {
            if {![dict exists $read $name]} {
                error "the read of [dict get $read word] at code 15 has no $name"
            }
            dict set sums $name [expr {[dict get $sums $name] + [dict get $read $name]}]
        }
        # this read's clock edge: the last rising one before its sense enable
        set edge {}
        set sae_at {}
        foreach crossing [waves::crossings $times [waves::column $table v(xc.sae)] [expr {$vdd / 2}] rise] {
            set before [waves::crossings $times $clock [expr {$vdd / 2}] rise [expr {$crossing - 4e-9}] $crossing]
            if {[llength $before] && abs($crossing - [lindex $before end] - 1e-12 * [dict get $read clk_sae_ps]) < 2e-12} {
                set edge [lindex $before end]
                set sae_at $crossing
            }
        }
        if {$edge eq ""} {
            error "no clock edge matches the read of [dict get $read word] at code 15"
        }
        set wl_at [expr {$edge + 1e-12 * [dict get $read clk_wl_ps]}]
        set low [crossing $table v(xc.wl15) [expr {0.1 * $vdd}] rise $edge]
        set high [crossing $table v(xc.wl15) [expr {0.9 * $vdd}] rise $edge]
        dict set sums edge [expr {[dict get $sums edge] + $high - $low}]
        set window_t {}
        set bitline {}
        set sense {}
        foreach t $times bl [waves::column $table v(xc.xcol15.bl)] blb [waves::column $table v(xc.xcol15.blb)] \
                so [waves::column $table v(xc.so15)] sob [waves::column $table v(xc.sob15)] {
            if {$t >= $wl_at - 100e-12 && $t <= $sae_at} {
                lappend window_t $t
                lappend bitline [expr {abs($bl - $blb)}]
                lappend sense [expr {abs($so - $sob)}]
            }
        }
        set top [lindex $bitline end]
        # the slew over the splits that calibration works with, below 40% of code 15's
        lassign [model::line_fit $window_t $bitline [expr {0.05 * $top}] [expr {0.4 * $top}]] slope intercept
        dict set sums slew [expr {[dict get $sums slew] + $slope}]
        dict set sums start [expr {[dict get $sums start] + (-$intercept / $slope) - $wl_at}]
        lassign [model::lag_fit $window_t $bitline $sense [lindex $window_t 0] $sae_at] k tau
        dict set sums k [expr {[dict get $sums k] + $k}]
        dict set sums tau [expr {[dict get $sums tau] + $tau}]
    }
    set n [llength $at_top]
    dict for {name value} $sums {
        dict set mean $name [expr {$value / $n}]
    }
} problem]} {
    fail "core read: $problem"
}

# parameters: CLK to SAE at each code from code 15's measured SAE and the taps' differences
set params [dict create]
set top_tap [lindex $taps 15]
for {set code 0} {$code < 16} {incr code} {
    dict set params t_sae_ns_$code [expr {1e-3 * [dict get $mean clk_sae_ps] - 1e9 * ($top_tap - [lindex $taps $code])}]
}
dict set params t_clk_wl_ns [expr {1e-3 * [dict get $mean clk_wl_ps]}]
dict set params t_wl_close_ns [expr {1e-3 * [dict get $mean wl_close_ps]}]
dict set params t_wl_edge_ns [expr {1e9 * [dict get $mean edge]}]
dict set params t_bl_start_ns [expr {1e9 * [dict get $mean start]}]
dict set params i_cell_ua $i_cell
# C_bit is what gives the measured slew from the cell's current
dict set params c_bit_ff [expr {1e15 * 1e-6 * $i_cell / [dict get $mean slew]}]
dict set params k_iso [dict get $mean k]
dict set params t_iso_ns [expr {1e9 * [dict get $mean tau]}]
dict set params v_os_mv $v_os
dict set params t_sa_ns [expr {1e9 * $t_sa}]
dict set params tau_sa_ns [expr {1e9 * $tau_sa}]
dict set params v_sa_ref_mv $v_ref
dict set params t_latch_ns [expr {1e9 * $t_latch}]
set params_path [file join $dir model.params]
set channel [open $params_path w]
puts -nonewline $channel [model::params_text $params "generated by benches/model.tcl: fitted at $corner ($process, $vdd V, $temp C)"]
close $channel

# the model in Icarus at the calibrated code
set build [file join $dir icarus]
file mkdir $build
if {[catch {
    exec iverilog -g2012 -o [file join $build model.vvp] {*}[lsort [glob [file join $root model *.sv]]] \
        [file join $root benches model_tb.sv] 2>@1
} problem]} {
    fail "iverilog: $problem"
}
if {[catch {exec vvp -n [file join $build model.vvp] +model_params=$params_path +cal=$cal} output]} {
    fail "vvp: $output"
}
set channel [open [file join $dir model.txt] w]
puts $channel $output
close $channel
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(model_\w+) = ([-0-9.eE+]+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
foreach name {model_first_pass_code model_cal_code model_access_ns model_dv_mv model_errors} {
    if {![dict exists $figures $name]} {
        fail "the model printed no $name"
    }
}

# a wrong transistor read has no access time to compare: that row gets no figure and fails
set result [dict create]
if {$errors == 0 && [dict get $figures model_errors] == 0} {
    dict set result access_error_pct [model::error_pct [dict get $figures model_access_ns] $access]
} else {
    puts stderr "model: at code $cal the transistors read $errors bits of word 15 wrong and the model\
        [dict get $figures model_errors] reads, so access_error_pct is not given"
}
set result [dict merge $result [dict create \
    errors $errors model_errors [dict get $figures model_errors] \
    split_error_pct [model::error_pct [dict get $figures model_dv_mv] $split] \
    first_code_error [expr {abs([dict get $figures model_first_pass_code] - $first)}] \
    cal_code $cal first_pass_code $first \
    model_first_pass_code [dict get $figures model_first_pass_code] \
    access_ns $access model_access_ns [dict get $figures model_access_ns] \
    dv_mv $split model_dv_mv [dict get $figures model_dv_mv]]]
if {$errors} {
    dict unset result access_ns
}
dict for {name value} $params {
    if {![string match t_sae_ns_* $name]} {
        dict set result $name $value
    }
}
dict set result cpu_s [format %.1f $cpu]
dict for {name value} $result {
    puts "$name = [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]"
}
