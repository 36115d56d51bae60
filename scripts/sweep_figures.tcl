# the forced-code sweep of the core: word 15 read at every code, the figures of each read, and
# the calibration that they imply as sram_ctrl finds it
# columns: a dict from role (clk sae wl bl blb so sob q0..q15) to a table column
source [file join [file dirname [info script]] waves.tcl]
namespace eval sweep {
    variable period 8e-9
    variable first_edge 2e-9
    # Q is read this long before the edge that follows the access
    variable sample_lead 0.1e-9
    variable word 15
    variable codes 16
    # sram_ctrl: the calibrated code is the first passing code plus two, at most 15
    variable guard 2
    variable words {0xAAAA 0x5555}
    # the short sweep reads the codes from this many below the recorded first pass to this many
    # above it: room for the first pass to move down by one with mismatch (the code below it must
    # be read and fail), and up by one with its two codes of guard
    variable window_below 2
    variable window_above 3
    # the per-read table, in order
    variable fields {code word clk_wl_ps clk_sae_ps sae_minus_wl_ps dv_bl_mv dv_so_mv swing_mv access_ns wl_close_ps errors pass}
}

proc sweep::edge_time {edge} {
    variable first_edge
    variable period
    return [expr {$first_edge + $edge * $period}]
}

# at each code from 0 up (or at each of the codes given, in their order): W 15 AAAA, R 15, W 15 5555,
# R 15, from edge 1, so that every read follows a write of the other word and moves Q on every bit
# when the read before it was right
proc sweep::operations {{chosen {}}} {
    variable word
    variable codes
    variable words
    if {![llength $chosen]} {
        set chosen [sweep::span 0 [expr {$codes - 1}]]
    }
    set ops {}
    set edge 0
    foreach code $chosen {
        foreach value $words {
            set value [expr {$value}]
            lappend ops [dict create kind W address $word value $value code $code edge [incr edge]]
            lappend ops [dict create kind R address $word value $value code $code edge [incr edge]]
        }
    }
    return $ops
}

# the codes low..high
proc sweep::span {low high} {
    set list {}
    for {set code $low} {$code <= $high} {incr code} {
        lappend list $code
    }
    return $list
}

# the last edge that the ops need: the one after the last operation, where its data is sampled
proc sweep::last_edge {ops} {
    return [expr {[dict get [lindex $ops end] edge] + 1}]
}

proc sweep::signal {table columns role} {
    if {![dict exists $columns $role]} {
        error "sweep: no column is given for $role"
    }
    return [waves::column $table [dict get $columns $role]]
}

# measured rising clock edges 0..last; each within a quarter period of its planned time
proc sweep::edges {table columns vdd planned} {
    set found [waves::crossings [waves::column $table time] [sweep::signal $table $columns clk] [expr {$vdd / 2}] rise]
    if {[llength $found] < [llength $planned]} {
        error "sweep: the clock has [llength $found] rising edges, the operations need [llength $planned]"
    }
    set edges {}
    foreach t [lrange $found 0 [expr {[llength $planned] - 1}]] plan $planned {
        if {abs($t - $plan) > [expr {$sweep::period / 4}]} {
            error "sweep: clock edge [llength $edges] at $t is not where the bench put it ($plan)"
        }
        lappend edges $t
    }
    return $edges
}

# 1, 0 or x (between 20% and 80% of the supply)
proc sweep::level {times values time vdd} {
    set v [waves::value_at $times $values $time]
    return [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "x")}]
}

# the figures of each read in ops (a dict a read; see sweep::fields), from the waveforms; planned:
# the bench's clock edge times 0..last. A figure that can't be measured is left out of its read.
# The split is signed as the data should give it: data 1 leaves BL (the Q side of the cell) and SO
# above BLB and SOB. bit is the column whose bitlines are probed.
proc sweep::reads {table columns ops vdd planned {width 16} {bit 15}} {
    variable sample_lead
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set last [sweep::last_edge $ops]
    if {[llength $planned] <= $last} {
        error "sweep: [llength $planned] planned edges, the operations need [expr {$last + 1}]"
    }
    set edges [sweep::edges $table $columns $vdd $planned]
    set sae [sweep::signal $table $columns sae]
    set wl [sweep::signal $table $columns wl]
    set bl [sweep::signal $table $columns bl]
    set blb [sweep::signal $table $columns blb]
    set so [sweep::signal $table $columns so]
    set sob [sweep::signal $table $columns sob]
    set q {}
    for {set n 0} {$n < $width} {incr n} {
        lappend q [sweep::signal $table $columns q$n]
    }
    set reads {}
    foreach op $ops {
        if {[dict get $op kind] ne "R"} {
            continue
        }
        set edge [dict get $op edge]
        set start [lindex $edges $edge]
        set end [lindex $edges [expr {$edge + 1}]]
        set middle [expr {($start + $end) / 2}]
        set value [dict get $op value]
        set read [dict create word [format 0x%04X $value]]
        if {[dict exists $op code]} {
            dict set read code [dict get $op code]
        }
        set sign [expr {(($value >> $bit) & 1) ? 1.0 : -1.0}]

        set rise [lindex [waves::crossings $times $wl $half rise $start $end] 0]
        set fire [lindex [waves::crossings $times $sae $half rise $start $end] 0]
        if {$rise ne ""} {
            dict set read clk_wl_ps [expr {($rise - $start) * 1e12}]
        }
        if {$fire ne ""} {
            dict set read clk_sae_ps [expr {($fire - $start) * 1e12}]
            set split [expr {[waves::value_at $times $bl $fire] - [waves::value_at $times $blb $fire]}]
            dict set read dv_bl_mv [expr {$sign * $split * 1e3}]
            set split [expr {[waves::value_at $times $so $fire] - [waves::value_at $times $sob $fire]}]
            dict set read dv_so_mv [expr {$sign * $split * 1e3}]
        }
        if {$rise ne "" && $fire ne ""} {
            dict set read sae_minus_wl_ps [expr {($fire - $rise) * 1e12}]
            set close [lindex [waves::crossings $times $wl $half fall $rise $end] 0]
            if {$close ne ""} {
                dict set read wl_close_ps [expr {($close - $fire) * 1e12}]
            }
        }
        set low [expr {min([waves::minimum $times $bl $start $middle], [waves::minimum $times $blb $start $middle])}]
        dict set read swing_mv [expr {($vdd - $low) * 1e3}]

        set errors 0
        set moved {}
        for {set n 0} {$n < $width} {incr n} {
            set want [expr {($value >> $n) & 1}]
            set values [lindex $q $n]
            if {[sweep::level $times $values [expr {$end - $sample_lead}] $vdd] ne $want} {
                incr errors
            }
            if {[sweep::level $times $values $start $vdd] ne $want} {
                set found [waves::crossings $times $values $half both $start $end]
                if {[llength $found]} {
                    lappend moved [lindex $found end]
                }
            }
        }
        if {[llength $moved]} {
            dict set read access_ns [expr {([tcl::mathfunc::max {*}$moved] - $start) * 1e9}]
        }
        dict set read errors $errors
        dict set read pass [expr {$errors == 0}]
        lappend reads $read
    }
    return $reads
}

# the reads of one code, which must be one of each word
proc sweep::at_code {reads code} {
    variable words
    set found {}
    foreach read $reads {
        if {[dict get $read code] == $code} {
            lappend found $read
        }
    }
    set seen [lsort [lmap read $found {dict get $read word}]]
    set expected [lsort [lmap value $words {format 0x%04X $value}]]
    if {$seen ne $expected} {
        error "sweep: code $code has reads of {$seen}, not one of each of {$expected}"
    }
    return $found
}

proc sweep::of_word {reads word} {
    foreach read $reads {
        if {[dict get $read word] eq $word} {
            return $read
        }
    }
    error "sweep: no read of $word"
}

# the least (or largest) of a figure over the reads, or "" when any read lacks it
proc sweep::worst {reads key which} {
    set values {}
    foreach read $reads {
        if {![dict exists $read $key]} {
            return ""
        }
        lappend values [dict get $read $key]
    }
    if {![llength $values]} {
        return ""
    }
    return [tcl::mathfunc::$which {*}$values]
}

proc sweep::passes {reads} {
    foreach read $reads {
        if {![dict get $read pass]} {
            return 0
        }
    }
    return 1
}

# a figure into a result dict, unless it could not be measured ("")
proc sweep::put {resultName name value} {
    upvar $resultName result
    if {$value ne ""} {
        dict set result $name $value
    }
}

# sram_ctrl's search over the codes that pass (a list of codes): lo = 0, hi = 16, the middle code
# tried until lo = hi, then the verify at min(first + 2, 15). A dict first (16 when no code passes),
# and cal and verified when some code does. With low and high, the same search over the codes
# low..high only (lo = low, hi = high + 1): first is high + 1 when none of them passes.
proc sweep::search {passing {low 0} {high ""}} {
    variable codes
    variable guard
    if {$high eq ""} {
        set high [expr {$codes - 1}]
    }
    set lo $low
    set hi [expr {$high + 1}]
    while {$lo != $hi} {
        set middle [expr {($lo + $hi) >> 1}]
        if {$middle in $passing} {
            set hi $middle
        } else {
            set lo [expr {$middle + 1}]
        }
    }
    set result [dict create first $lo]
    if {$lo <= $high} {
        set cal [expr {min($lo + $guard, $codes - 1)}]
        dict set result cal $cal
        dict set result verified [expr {$cal in $passing}]
    }
    return $result
}

# the calibration that the reads imply, found as sram_ctrl finds it (sweep::search), and its figures;
# a figure that can't be measured is left out. With low and high, only the codes low..high are
# looked at (each must have its reads), and a calibrated code above high fails.
proc sweep::calibration {reads {low 0} {high ""}} {
    variable codes
    if {$high eq ""} {
        set high [expr {$codes - 1}]
    }
    set result [dict create]
    set passing {}
    for {set code $low} {$code <= $high} {incr code} {
        set byCode($code) [sweep::at_code $reads $code]
        if {[sweep::passes $byCode($code)]} {
            lappend passing $code
        }
    }
    dict set result passing_codes [llength $passing]
    if {[llength $passing]} {
        dict set result lowest_pass_code [lindex $passing 0]
    }
    set found [sweep::search $passing $low $high]
    if {![dict exists $found cal]} {
        dict set result cal_fail 1
        return $result
    }
    set first [dict get $found first]
    set cal [dict get $found cal]
    if {$cal > $high} {
        error "sweep: the calibrated code $cal lies above the codes read, $low..$high"
    }
    dict set result cal_fail [expr {![dict get $found verified]}]
    dict set result first_pass_code $first
    dict set result cal_code $cal
    set above 0
    set below 0
    for {set code $low} {$code <= $high} {incr code} {
        if {$code > $first && $code ni $passing} {
            incr above
        }
        if {$code < $first && $code in $passing} {
            incr below
        }
    }
    dict set result fails_above_first $above
    dict set result passes_below_first $below

    sweep::put result dv_first_mv [sweep::worst $byCode($first) dv_bl_mv min]
    sweep::put result dv_cal_mv [sweep::worst $byCode($cal) dv_bl_mv min]
    sweep::put result dv_so_cal_mv [sweep::worst $byCode($cal) dv_so_mv min]
    if {$cal > $low} {
        set steps {}
        foreach read $byCode($cal) {
            set other [sweep::of_word $byCode([expr {$cal - 1}]) [dict get $read word]]
            if {![dict exists $read dv_bl_mv] || ![dict exists $other dv_bl_mv]} {
                set steps {}
                break
            }
            lappend steps [expr {[dict get $read dv_bl_mv] - [dict get $other dv_bl_mv]}]
        }
        if {[llength $steps]} {
            dict set result code_split_mv [tcl::mathfunc::min {*}$steps]
            dict set result code_split_max_mv [tcl::mathfunc::max {*}$steps]
        }
    }
    if {$first > $low} {
        # SAE at the code below the first pass less the wordline's rise in the same read; where the
        # wordline never rose there, its rise in the first pass's read of the same word (the
        # wordline does not depend on the code)
        set early {}
        foreach read $byCode([expr {$first - 1}]) {
            set rise [sweep::of_word $byCode($first) [dict get $read word]]
            if {[dict exists $read clk_wl_ps]} {
                set rise $read
            }
            if {![dict exists $read clk_sae_ps] || ![dict exists $rise clk_wl_ps]} {
                set early {}
                break
            }
            lappend early [expr {[dict get $read clk_sae_ps] - [dict get $rise clk_wl_ps]}]
        }
        if {[llength $early]} {
            dict set result sae_minus_wl_below_ps [tcl::mathfunc::min {*}$early]
        }
    }
    sweep::put result read_swing_mv [sweep::worst $byCode($cal) swing_mv max]
    sweep::put result wl_close_ps [sweep::worst $byCode($cal) wl_close_ps max]
    sweep::put result access_ns [sweep::worst $byCode($cal) access_ns max]
    set errors 0
    foreach read $byCode($cal) {
        incr errors [dict get $read errors]
    }
    dict set result errors $errors
    return $result
}

# the short sweep's codes around a recorded first pass: a list low high, clipped to 0..15
proc sweep::window {first} {
    variable codes
    variable window_below
    variable window_above
    if {![string is integer -strict $first] || $first < 0 || $first >= $codes} {
        error "sweep: a first pass of '$first' is no code 0..[expr {$codes - 1}]"
    }
    return [list [expr {max($first - $window_below, 0)}] [expr {min($first + $window_above, $codes - 1)}]]
}

# the first passing code that a calsweep points record (calsweep_points.csv) gives for one point:
# the row whose process is process and whose vdd and temp equal these numbers, with status ok. A
# record that is missing or garbled, or that has no such row or more than one, fails.
proc sweep::recorded_first {path process vdd temp} {
    variable codes
    set rows [sweep::csv_rows $path {process vdd temp status first_pass_code}]
    if {![llength $rows]} {
        error "sweep: $path holds no points"
    }
    set found {}
    set other {}
    foreach {number row} $rows {
        foreach field {vdd temp} {
            if {![string is double -strict [dict get $row $field]]} {
                error "sweep: $path line $number: $field '[dict get $row $field]' is not a number"
            }
        }
        set code [dict get $row first_pass_code]
        if {$code ne "" && (![string is integer -strict $code] || $code < 0 || $code >= $codes)} {
            error "sweep: $path line $number: first_pass_code '$code' is no code 0..[expr {$codes - 1}]"
        }
        if {[dict get $row status] eq ""} {
            error "sweep: $path line $number has no status"
        }
        if {[dict get $row process] ne $process || [dict get $row vdd] != $vdd || [dict get $row temp] != $temp} {
            continue
        }
        if {[dict get $row status] eq "ok"} {
            lappend found $row
        } else {
            lappend other [dict get $row status]
        }
    }
    set point "process $process, $vdd V, $temp C"
    if {![llength $found]} {
        if {[llength $other]} {
            error "sweep: $path has no ok row for $point (its run: [lindex $other 0]); rerun make calsweep"
        }
        error "sweep: $path has no row for $point; rerun make calsweep"
    }
    if {[llength $found] > 1} {
        error "sweep: $path has [llength $found] ok rows for $point, not one"
    }
    set code [dict get [lindex $found 0] first_pass_code]
    if {$code eq ""} {
        error "sweep: $path gives no first pass for $point (no code passed there)"
    }
    return $code
}

# the calibration of a short sweep, whose reads cover the codes low..high: the controller's search
# over those codes (sweep::search) and the figures of sweep::calibration, with window_low and
# window_high. Nothing outside the window is assumed, so it fails where the window can't tell: the
# lowest code already passes, no code passes, or the calibrated code (first pass + 2) or the code
# below it is not in the window or is above 15.
proc sweep::windowed {reads low high} {
    variable codes
    variable guard
    set passing {}
    for {set code $low} {$code <= $high} {incr code} {
        if {[sweep::passes [sweep::at_code $reads $code]]} {
            lappend passing $code
        }
    }
    if {$low in $passing} {
        error "sweep: code $low, the lowest of the window $low..$high, already passes: the first pass is not found in the window (rerun make calsweep)"
    }
    set found [sweep::search $passing $low $high]
    set first [dict get $found first]
    if {$first > $high} {
        error "sweep: no code of the window $low..$high passes: the first pass is not found in the window (rerun make calsweep)"
    }
    set cal [expr {$first + $guard}]
    if {$cal >= $codes} {
        error "sweep: the first pass $first leaves the calibrated code $cal above [expr {$codes - 1}]"
    }
    if {$cal > $high || $cal - 1 < $low} {
        error "sweep: the calibrated code $cal or the code below it lies outside the window $low..$high (first pass $first; rerun make calsweep)"
    }
    set result [sweep::calibration $reads $low $high]
    if {[dict get $result first_pass_code] != $first || [dict get $result cal_code] != $cal} {
        error "sweep: the calibration gives first pass [dict get $result first_pass_code] and code [dict get $result cal_code], not $first and $cal"
    }
    dict set result window_low $low
    dict set result window_high $high
    return $result
}

# the per-read table as CSV lines (a header, then a line a read); absent figures are empty fields
proc sweep::csv_lines {reads {prefix {}}} {
    variable fields
    set lines [list [join [concat [dict keys $prefix] $fields] ,]]
    foreach read $reads {
        set line [dict values $prefix]
        foreach field $fields {
            if {[dict exists $read $field]} {
                set value [dict get $read $field]
                if {[string is double -strict $value] && ![string is integer -strict $value]} {
                    set value [format %.6g $value]
                }
                lappend line $value
            } else {
                lappend line ""
            }
        }
        lappend lines [join $line ,]
    }
    return $lines
}

# the rows of a CSV table: the lines after any blank lines and lines starting with # at its head, the
# first of them a header of field names that must hold each of required. A list of line numbers
# (counted in the file) and rows in turn, each row a dict of every field of the header (an empty
# field as ""). A missing file, no header, a missing column, or a line with more or fewer fields
# than the header fails.
proc sweep::csv_rows {path required} {
    if {![file readable $path]} {
        error "sweep: no readable file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set number 0
    foreach line $lines {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            break
        }
        incr number
    }
    if {$number == [llength $lines]} {
        error "sweep: $path holds no table"
    }
    set header [split [lindex $lines $number] ,]
    foreach field $required {
        if {$field ni $header} {
            error "sweep: $path has no column $field"
        }
    }
    set rows {}
    foreach line [lrange $lines [incr number] end] {
        incr number
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            error "sweep: $path line $number has [llength $values] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header value $values {
            dict set row $name $value
        }
        lappend rows $number $row
    }
    return $rows
}

# a CSV table of reads written by sweep::csv_lines, read by sweep::csv_rows: a list of dicts (empty
# fields left out); the sweep's fields must all be there, each a number but the word, and every
# read must have its code, word, errors and pass
proc sweep::csv_read {path} {
    variable fields
    set reads {}
    foreach {number row} [sweep::csv_rows $path $fields] {
        set read [dict create]
        dict for {name value} $row {
            if {$value eq ""} {
                continue
            }
            if {$name in $fields && $name ne "word" && ![string is double -strict $value]} {
                error "sweep: $path line $number: $name '$value' is not a number"
            }
            dict set read $name $value
        }
        foreach name {code word errors pass} {
            if {![dict exists $read $name]} {
                error "sweep: $path line $number has no $name"
            }
        }
        lappend reads $read
    }
    if {![llength $reads]} {
        error "sweep: $path holds no reads"
    }
    return $reads
}

# the sweep's points: every corner as it stands, and each process (at its first corner) at the low
# extreme (least supply, least temperature) and the high one (largest supply, largest
# temperature) of the corners, a point that equals a corner once. A list of dicts
# corner process vdd temp extreme (low, high or empty).
proc sweep::points {corners} {
    set vdds [lmap corner $corners {dict get $corner vdd}]
    set temps [lmap corner $corners {dict get $corner temp}]
    set extremes [dict create low [list [tcl::mathfunc::min {*}$vdds] [tcl::mathfunc::min {*}$temps]] \
        high [list [tcl::mathfunc::max {*}$vdds] [tcl::mathfunc::max {*}$temps]]]
    set points {}
    set seen {}
    foreach corner $corners {
        set process [dict get $corner process]
        set conditions [list [expr {double([dict get $corner vdd])}] [expr {double([dict get $corner temp])}]]
        set extreme ""
        dict for {name at} $extremes {
            if {[expr {double([lindex $at 0])}] == [lindex $conditions 0] && [expr {double([lindex $at 1])}] == [lindex $conditions 1]} {
                set extreme $name
            }
        }
        lappend points [dict create corner [dict get $corner name] process $process vdd [dict get $corner vdd] temp [dict get $corner temp] extreme $extreme]
        lappend seen [list $process {*}$conditions]
    }
    set done {}
    foreach corner $corners {
        set process [dict get $corner process]
        if {$process in $done} {
            continue
        }
        lappend done $process
        dict for {name at} $extremes {
            set key [list $process [expr {double([lindex $at 0])}] [expr {double([lindex $at 1])}]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            lappend points [dict create corner [dict get $corner name] process $process vdd [lindex $at 0] temp [lindex $at 1] extreme $name]
        }
    }
    return $points
}

# supply and temperature drift: at each process, the code calibrated at one extreme read at the
# other. points: dicts with process, extreme and reads (a point without reads, or without a
# passing code, gives a pair with no code). A list of dicts process from to code pass errors dv_mv;
# pass and dv_mv (the least split over both words) are left out where the reads can't give them.
proc sweep::drift_pairs {points} {
    set byProcess [dict create]
    foreach point $points {
        set extreme [dict get $point extreme]
        if {$extreme ne ""} {
            dict set byProcess [dict get $point process] $extreme $point
        }
    }
    set pairs {}
    dict for {process ends} $byProcess {
        foreach {from to} {high low low high} {
            set pair [dict create process $process from $from to $to]
            if {[dict exists $ends $from] && [dict exists $ends $to]} {
                set source [dict get $ends $from]
                set target [dict get $ends $to]
                dict set pair from_vdd [dict get $source vdd]
                dict set pair from_temp [dict get $source temp]
                dict set pair to_vdd [dict get $target vdd]
                dict set pair to_temp [dict get $target temp]
                if {[dict exists $source reads] && [llength [dict get $source reads]]} {
                    set calibration [sweep::calibration [dict get $source reads]]
                    if {[dict exists $calibration cal_code]} {
                        dict set pair code [dict get $calibration cal_code]
                    }
                }
                if {[dict exists $pair code] && [dict exists $target reads] && [llength [dict get $target reads]]} {
                    set reads [sweep::at_code [dict get $target reads] [dict get $pair code]]
                    dict set pair pass [sweep::passes $reads]
                    set errors 0
                    foreach read $reads {
                        incr errors [dict get $read errors]
                    }
                    dict set pair errors $errors
                    set dv [sweep::worst $reads dv_bl_mv min]
                    if {$dv ne ""} {
                        dict set pair dv_mv $dv
                    }
                }
            }
            lappend pairs $pair
        }
    }
    return $pairs
}

# the worst of the measured pairs, those whose code was read at the other extreme (with a pass): a
# failing one first, then one whose split could not be measured, then the least split; ties keep the
# first. A pair that could not be formed or measured is never chosen: "" when no pair is measured.
proc sweep::worst_pair {pairs} {
    if {![llength $pairs]} {
        error "sweep: no drift pairs"
    }
    set worst ""
    set worstKey ""
    foreach pair $pairs {
        if {![dict exists $pair pass]} {
            continue
        }
        set key [list [dict get $pair pass] [expr {[dict exists $pair dv_mv] ? 1 : 0}] \
            [expr {[dict exists $pair dv_mv] ? [dict get $pair dv_mv] : 0}]]
        if {$worst eq "" || [sweep::before $key $worstKey]} {
            set worst $pair
            set worstKey $key
        }
    }
    return $worst
}

# the drift record's table as CSV lines (a header, then a line a pair); absent figures are empty
# fields, and worst is 1 on the pair that sweep::worst_pair picks, on none where no pair is measured
proc sweep::drift_lines {pairs} {
    set fields {process from_vdd from_temp code to_vdd to_temp pass errors dv_mv}
    set worst [expr {[llength $pairs] ? [sweep::worst_pair $pairs] : ""}]
    set lines [list [join [concat $fields worst] ,]]
    foreach pair $pairs {
        set line {}
        foreach field $fields {
            set value [expr {[dict exists $pair $field] ? [dict get $pair $field] : ""}]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.6g $value]
            }
            lappend line $value
        }
        lappend line [expr {$pair eq $worst}]
        lappend lines [join $line ,]
    }
    return $lines
}

# the points of a calsweep for its records' headers: how many of those asked for ran (any status
# but "not run"), how many of those failed, and the sweep's whole count where fewer were asked for
proc sweep::coverage {points all} {
    set ran 0
    set failed 0
    foreach point $points {
        set status [dict get $point status]
        if {$status eq "not run"} {
            continue
        }
        incr ran
        if {$status ne "ok"} {
            incr failed
        }
    }
    set text "$ran of [llength $points] points ran"
    if {$failed} {
        append text ", $failed of them failed"
    }
    if {[llength $points] < $all} {
        # no quote marks: the text is drawn in the shmoo's footer, inside magick's quotes
        append text " (the sweep has $all points, [llength $points] of them asked for)"
    }
    return $text
}

proc sweep::before {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

# the macro in test mode with the code forced (benches/macro.tcl drift): the controller done, FAIL
# low and CODE showing the forced code before the first operation; errors over the reads, the least
# split over them (dv_mv, dv_so_mv), the slowest access, and the code that CODE shows at the end
proc sweep::forced {table columns ops vdd planned code {width 16} {bit 15}} {
    set times [waves::column $table time]
    set before [expr {[lindex $planned [dict get [lindex $ops 0] edge]] - $sweep::period / 4}]
    set end [expr {[lindex $planned end] - $sweep::sample_lead}]
    if {[sweep::level $times [sweep::signal $table $columns done] $before $vdd] ne "1"} {
        error "sweep: DONE is not high before the first operation"
    }
    foreach time [list $before $end] {
        if {[sweep::level $times [sweep::signal $table $columns fail] $time $vdd] ne "0"} {
            error "sweep: FAIL is not low in test mode"
        }
        set shown 0
        for {set n 3} {$n >= 0} {incr n -1} {
            set level [sweep::level $times [sweep::signal $table $columns code$n] $time $vdd]
            if {$level eq "x"} {
                error "sweep: CODE$n is neither 0 nor 1"
            }
            set shown [expr {2 * $shown + $level}]
        }
        if {$shown != $code} {
            error "sweep: CODE shows $shown, not the forced code $code"
        }
    }
    set reads [sweep::reads $table $columns $ops $vdd $planned $width $bit]
    set result [dict create code $code]
    set errors 0
    foreach read $reads {
        incr errors [dict get $read errors]
    }
    dict set result errors $errors
    sweep::put result dv_mv [sweep::worst $reads dv_bl_mv min]
    sweep::put result dv_so_mv [sweep::worst $reads dv_so_mv min]
    sweep::put result access_ns [sweep::worst $reads access_ns max]
    return $result
}

# the worst pair of a drift record (calsweep_drift.csv): a dict of its fields; exactly one line
# must be marked worst, and its process, both extremes and its code must be there
proc sweep::recorded_worst {path} {
    set found {}
    foreach {number row} [sweep::csv_rows $path {process from_vdd from_temp code to_vdd to_temp worst}] {
        if {[dict get $row worst] ni {0 1}} {
            error "sweep: $path line $number: worst is '[dict get $row worst]', not 0 or 1"
        }
        if {[dict get $row worst]} {
            lappend found $row
        }
    }
    if {![llength $found]} {
        error "sweep: $path marks 0 pairs worst, not one (no pair was measured)"
    }
    if {[llength $found] != 1} {
        error "sweep: $path marks [llength $found] pairs worst, not one"
    }
    set row [lindex $found 0]
    foreach field {from_vdd from_temp to_vdd to_temp} {
        if {![string is double -strict [dict get $row $field]]} {
            error "sweep: $path: the worst pair's $field is '[dict get $row $field]'"
        }
    }
    if {![string is integer -strict [dict get $row code]]} {
        error "sweep: $path: the worst pair has no code (no code passed where it was calibrated)"
    }
    return $row
}
