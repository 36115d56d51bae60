# make datasheet: doc/datasheet.md from the template doc/datasheet.in.md, filled from the last signoff
# run of each configuration (build/signoff/NAME/report.json and spec/values.csv), the committed
# records in doc/records and two nominal runs at tt that it makes itself (cell_snm and cell_write),
# with its plots in doc/datasheet/. Every file it needs must be there, or it stops and says which.
# usage: tclsh scripts/datasheet.tcl [-signoff build/signoff] [-records doc/records] [-out doc/datasheet.md]
package require json
package require sha256
set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here snm.tcl]
source [file join $here limits.tcl]
source [file join $here setup_hold.tcl]
namespace eval datasheet {}

proc datasheet::slurp {path what} {
    if {![file readable $path]} {
        error "datasheet: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a signoff report.json: a dict with name, verdict and checks (each with status and items); an error
# for a missing file, text that is no JSON, or a report without those
proc datasheet::report {path} {
    set text [datasheet::slurp $path "signoff report"]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "datasheet: $path is no JSON report"
    }
    foreach key {name verdict checks figures} {
        if {![dict exists $report $key]} {
            error "datasheet: $path has no $key"
        }
    }
    dict for {check result} [dict get $report checks] {
        if {[catch {dict get $result status}] || [catch {dict get $result items} items] || [catch {llength $items}]} {
            error "datasheet: $path: the check $check has no status or items"
        }
    }
    return $report
}

# the item NAME of CHECK in a report: a dict with name, status, text and pending where the row is
# open; an error where the check was not run or has no such item
proc datasheet::item {report check name} {
    if {![dict exists $report checks $check]} {
        error "datasheet: the report of [dict get $report name] has no check $check (not run: [expr {[dict exists $report not_run] ? [join [dict get $report not_run] {, }] : {}}])"
    }
    foreach item [dict get $report checks $check items] {
        if {[dict exists $item name] && [dict get $item name] eq $name} {
            foreach key {status text} {
                if {![dict exists $item $key]} {
                    error "datasheet: the item $check $name has no $key"
                }
            }
            return $item
        }
    }
    error "datasheet: the report of [dict get $report name] has no item $name in $check"
}

# the state of a row's item in words: met, not met (open, with the pending reason), or not measured
proc datasheet::state {item} {
    switch -- [dict get $item status] {
        pass {return met}
        fail {
            if {[dict exists $item pending]} {
                return "not met and open on the pending list"
            }
            return "not met"
        }
        default {return "not measured ([dict get $item text])"}
    }
}

# a run's place in spec/values.csv ("ss_cold sample 2", "ss_cold temp=85.0 vdd=1.98"): a dict with
# corner, sample (0 without mismatch) and conditions (a dict)
proc datasheet::where {text} {
    set words [regexp -all -inline {\S+} $text]
    if {![llength $words] || ![regexp {^\w+$} [lindex $words 0]]} {
        error "datasheet: '$text' names no corner"
    }
    set place [dict create corner [lindex $words 0] sample 0 conditions {}]
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set word [lindex $rest 0]
        if {$word eq "sample" && [string is integer -strict [lindex $rest 1]]} {
            dict set place sample [lindex $rest 1]
            set rest [lrange $rest 2 end]
        } elseif {[regexp {^(\w+)=([-+0-9.eE]+)$} $word -> name value] && [string is double -strict $value]} {
            dict set place conditions $name $value
            set rest [lrange $rest 1 end]
        } else {
            error "datasheet: '$text' is no corner, sample and conditions"
        }
    }
    return $place
}

# spec/values.csv of a signoff run: a list of dicts with row, corner, sample, conditions, value and
# unit; an error for a missing file, another header or a garbled line
proc datasheet::values {path} {
    set lines [split [string trim [datasheet::slurp $path "table of values"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with signoff's header of values"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "datasheet: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet: $path line $number: '$value' is no number"
        }
        lappend values [dict merge [dict create row $row value $value unit $unit netlist $netlist] [datasheet::where $where]]
    }
    return $values
}

# the worst value of ROW at each corner (the largest for max, the least for min) in corner order,
# and the number of values; an error where the run measured the row nowhere
proc datasheet::worst {values row sense} {
    if {$sense ni {max min}} {
        error "datasheet: the worst is max or min, not $sense"
    }
    set found [dict create]
    set count 0
    foreach value $values {
        if {[dict get $value row] ne $row} {
            continue
        }
        incr count
        set corner [dict get $value corner]
        set number [dict get $value value]
        if {![dict exists $found $corner]} {
            dict set found $corner $number
        } else {
            dict set found $corner [tcl::mathfunc::$sense [dict get $found $corner] $number]
        }
    }
    if {!$count} {
        error "datasheet: the run has no value of the row $row (was signoff run whole?)"
    }
    return [list $found $count]
}

# a record of doc/records: its first line says what generated it; a header, then rows of as many
# fields. A dict with source (the first line less its #), header and rows (each a dict)
proc datasheet::record {path} {
    set lines [split [string trim [datasheet::slurp $path record]] \n]
    if {![regexp -nocase {^#\s*(.*generated .*)$} [lindex $lines 0] -> source]} {
        error "datasheet: $path does not name its generator in its first line"
    }
    set header [split [lindex $lines 1] ,]
    if {[llength $header] < 2 || [llength [lsort -unique $header]] != [llength $header]} {
        error "datasheet: $path has no header of columns"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "datasheet: $path line $number has [llength $fields] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "datasheet: $path has no rows"
    }
    return [dict create source $source header $header rows $rows]
}

# the field NAME of a record's row, a number; an error where it is empty or no number
proc datasheet::number {row name} {
    if {![dict exists $row $name]} {
        error "datasheet: a record row has no $name"
    }
    set value [dict get $row $name]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "datasheet: $name is '$value', no number"
    }
    return $value
}

# the rows of the markdown table in TEXT whose header row is HEADER (a list of column names): a list
# of lists of cells; an error where no such table is found
proc datasheet::markdown_table {text header} {
    set wanted "| [join $header { | }] |"
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {$line eq $wanted} {
                set inside 1
            }
            continue
        }
        if {[string match "|---*" $line]} {
            continue
        }
        if {![string match "|*|" $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != [llength $header]} {
            error "datasheet: a row of the table '$wanted' has [llength $cells] cells"
        }
        lappend rows $cells
    }
    if {!$inside} {
        error "datasheet: no table with the header '$wanted'"
    }
    if {![llength $rows]} {
        error "datasheet: the table '$wanted' has no rows"
    }
    return $rows
}

# the ports of subcircuit NAME in a SPICE file, in order, with buses (A0 A1 ...) gathered: a list of
# {name width}, the bus named as NAME[high:low]
proc datasheet::ports {path name} {
    set text [datasheet::slurp $path netlist]
    set joined [regsub -all {\n\+} $text " "]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $joined -> list]} {
        error "datasheet: $path has no subcircuit $name"
    }
    set ports {}
    foreach port [regexp -all -inline {\S+} $list] {
        if {[string match *=* $port]} {
            break
        }
        if {[regexp {^([A-Za-z_]+?)(\d+)$} $port -> stem bit] && ![string match {*[0-9]} $stem]} {
            set last [lindex $ports end]
            if {[lindex $last 0] eq $stem && [lindex $last 2] == $bit - 1} {
                lset ports end [list $stem [expr {[lindex $last 1] + 1}] $bit]
                continue
            }
            if {$bit == 0} {
                lappend ports [list $stem 1 0]
                continue
            }
        }
        lappend ports [list $port 0 {}]
    }
    return [lmap port $ports {
        lassign $port stem width high
        list [expr {$width ? "$stem\[$high:0\]" : $stem}] [expr {$width ? $width : 1}]
    }]
}

# the pin table: PORTS from datasheet::ports, DESCRIBED a dict name -> {direction function} keyed by
# the pin or bus name without its range; an error for a port left undescribed or a description of no port
proc datasheet::pin_table {ports described} {
    set lines [list "| pin | direction | width | function |" "|---|---|---|---|"]
    set seen {}
    foreach port $ports {
        lassign $port name width
        regsub {\[.*$} $name {} stem
        if {![dict exists $described $stem]} {
            error "datasheet: the pin $name is not described in the template"
        }
        lassign [dict get $described $stem] direction function
        lappend lines "| $name | $direction | $width | $function |"
        lappend seen $stem
    }
    foreach stem [dict keys $described] {
        if {$stem ni $seen} {
            error "datasheet: the template describes $stem, which is no pin"
        }
    }
    return $lines
}

# the template with each @NAME@ replaced by its text in FILLS; a line that is only @NAME@ takes a
# block. An error for a placeholder with no fill or a fill with no placeholder
proc datasheet::fill {template fills} {
    set used {}
    set out {}
    foreach line [split $template \n] {
        set result ""
        set rest $line
        while {[regexp -indices {@([a-z_]+)@} $rest whole name]} {
            set key [string range $rest {*}$name]
            if {![dict exists $fills $key]} {
                error "datasheet: the template's @$key@ has no fill"
            }
            append result [string range $rest 0 [expr {[lindex $whole 0] - 1}]] [dict get $fills $key]
            set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
            lappend used $key
        }
        lappend out "$result$rest"
    }
    foreach key [dict keys $fills] {
        if {$key ni $used} {
            error "datasheet: the fill $key has no place in the template"
        }
    }
    return [join $out \n]
}

# a template's pin descriptions: the lines between @pins@ and @end@, "NAME | direction | function";
# the template without them (@pins@ kept) and the descriptions as a dict
proc datasheet::pin_block {template} {
    set kept {}
    set described [dict create]
    set inside 0
    foreach line [split $template \n] {
        if {$line eq "@pins@"} {
            set inside 1
            lappend kept $line
            continue
        }
        if {$inside && $line eq "@end@"} {
            set inside 2
            continue
        }
        if {$inside == 1} {
            set cells [lmap cell [split $line |] {string trim $cell}]
            if {[llength $cells] != 3 || [lindex $cells 0] eq ""} {
                error "datasheet: the pin description '$line' is not NAME | direction | function"
            }
            dict set described [lindex $cells 0] [lrange $cells 1 2]
            continue
        }
        lappend kept $line
    }
    if {$inside != 2} {
        error "datasheet: the template has no @pins@ ... @end@ block"
    }
    return [list [join $kept \n] $described]
}

# a number as the datasheet shows it
proc datasheet::shown {value {digits 3}} {
    if {[string is integer -strict $value]} {
        return $value
    }
    set text [format %.${digits}g $value]
    if {[string match *e* $text]} {
        return [format %.${digits}f $value]
    }
    return $text
}

# the report's run in words: the configuration, the date of its report, and how its inputs compare
# with the commit checked out (files the commit tracks, hashed as signoff hashed them)
proc datasheet::run_words {report path root} {
    set date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set words "`signoff run signoff/[dict get $report name].toml` (report of $date"
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "$words)"
    }
    set differ {}
    if {[dict exists $report inputs]} {
        dict for {file hash} [dict get $report inputs] {
            if {[catch {exec git -C $root ls-files --error-unmatch $file}]} {
                continue
            }
            if {[catch {
                set channel [open |[list git -C $root show HEAD:$file] rb]
                set bytes [read $channel]
                close $channel
            }] || [sha2::sha256 -hex -- $bytes] ne $hash} {
                lappend differ $file
            }
        }
    }
    if {[llength $differ]} {
        return "$words, on sources that differ from commit $commit in [join [lrange $differ 0 4] {, }][expr {[llength $differ] > 5 ? " and [expr {[llength $differ] - 5}] more" : ""}])"
    }
    return "$words, on the sources of commit $commit)"
}

# about five round steps covering LOW to HIGH
proc datasheet::ticks {low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
        error "datasheet: no axis from '$low' to '$high'"
    }
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    for {set tick [expr {ceil($low / $step - 1e-9) * $step}]} {$tick <= $high + 1e-9 * $step} {set tick [expr {$tick + $step}]} {
        lappend ticks [expr {abs($tick) < 1e-12 * $step ? 0.0 : $tick}]
    }
    return $ticks
}

# a chart as ImageMagick's vector graphics (MVG): TITLE, axis labels, X and Y ranges {low high},
# SERIES a list of dicts with colour, points (x y ...), style (line or dots) and label; XNAMES, when
# given, a list of x value and name for a category axis. The MVG text
proc datasheet::chart {title xlabel ylabel xrange yrange series {xnames {}}} {
    set width 640
    set height 400
    set left 70
    set right 20
    set top 40
    set bottom 60
    lassign $xrange x0 x1
    lassign $yrange y0 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "datasheet: the chart '$title' has an empty range"
    }
    set sx [expr {double($width - $left - $right) / ($x1 - $x0)}]
    set sy [expr {double($height - $top - $bottom) / ($y1 - $y0)}]
    set px [list apply {{x0 sx left x} {format %.1f [expr {$left + ($x - $x0) * $sx}]}} $x0 $sx $left]
    set py [list apply {{y0 sy top height bottom y} {format %.1f [expr {$height - $bottom - ($y - $y0) * $sy}]}} $y0 $sy $top $height $bottom]
    set lines [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height" \
        "font DejaVu-Sans" "font-size 13" "fill black" "stroke none" \
        "text $left,16 '[string map {' `} $title]'" "font-size 12"]

    # grid and ticks
    lappend lines "stroke #d0d0d0" "stroke-width 1" "fill none"
    set yticks [datasheet::ticks $y0 $y1]
    foreach y $yticks {
        lappend lines "line $left,[{*}$py $y] [expr {$width - $right}],[{*}$py $y]"
    }
    if {[llength $xnames]} {
        set xticks [dict keys $xnames]
    } else {
        set xticks [datasheet::ticks $x0 $x1]
        foreach x $xticks {
            lappend lines "line [{*}$px $x],$top [{*}$px $x],[expr {$height - $bottom}]"
        }
    }
    lappend lines "stroke black" "rectangle $left,$top [expr {$width - $right}],[expr {$height - $bottom}]" "stroke none" "fill black"
    foreach y $yticks {
        lappend lines "text [expr {$left - 8 - 7 * [string length [datasheet::shown $y]]}],[expr {[{*}$py $y] + 4}] '[datasheet::shown $y]'"
    }
    foreach x $xticks {
        set name [expr {[llength $xnames] ? [dict get $xnames $x] : [datasheet::shown $x]}]
        lappend lines "text [expr {[{*}$px $x] - 3.5 * [string length $name]}],[expr {$height - $bottom + 18}] '$name'"
    }
    lappend lines "text [expr {($width + $left - $right) / 2 - 3 * [string length $xlabel]}],[expr {$height - 18}] '$xlabel'" \
        "push graphic-context" "translate 18,[expr {($height - $bottom + $top) / 2 + 3 * [string length $ylabel]}]" \
        "rotate -90" "text 0,0 '$ylabel'" "pop graphic-context"

    # series, and their legend in a row above the plot
    set legend $left
    foreach one $series {
        set points {}
        foreach {x y} [dict get $one points] {
            lappend points "[{*}$px $x],[{*}$py $y]"
        }
        set colour [dict get $one colour]
        if {[dict get $one style] eq "line"} {
            lappend lines "fill none" "stroke $colour" "stroke-width 2" "polyline [join $points { }]"
        } else {
            lappend lines "stroke none" "fill $colour"
            foreach point $points {
                lassign [split $point ,] x y
                lappend lines "circle $x,$y [expr {$x + 4}],$y"
            }
        }
        if {[dict get $one label] ne ""} {
            set label [dict get $one label]
            lappend lines "stroke $colour" "stroke-width 3" "line $legend,[expr {$top - 10}] [expr {$legend + 20}],[expr {$top - 10}]" \
                "stroke none" "fill black" "text [expr {$legend + 26}],[expr {$top - 6}] '$label'"
            incr legend [expr {46 + 7 * [string length $label]}]
        }
    }
    return [join $lines \n]
}

# MVG text drawn into the PNG at PATH, which names its generator in its comment; its size must stay
# under 100 kB
proc datasheet::draw {mvg path work source} {
    set drawing [file join $work [file rootname [file tail $path]].mvg]
    set channel [open $drawing w]
    puts $channel $mvg
    close $channel
    exec magick -size 640x400 mvg:$drawing -colors 64 -set comment "drawn by make datasheet (scripts/datasheet.tcl) from $source" \
        -define png:exclude-chunks=date,time $path
    file delete $drawing
    if {[file size $path] > 100000} {
        error "datasheet: $path is [file size $path] bytes, over 100 kB"
    }
}

# a markdown table from a header and rows (lists of cells)
proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# the corners of a report's row, in the limits file's order, each with its worst value shown
proc datasheet::by_corner {corners found {digits 3}} {
    set shown {}
    foreach corner $corners {
        if {[dict exists $found $corner]} {
            lappend shown $corner [datasheet::shown [dict get $found $corner] $digits]
        }
    }
    return $shown
}

# the corner and value of the extreme (max or min) of a dict corner -> value
proc datasheet::extreme {found sense} {
    set best {}
    dict for {corner value} $found {
        if {![llength $best] || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    if {![llength $best]} {
        error "datasheet: no value to take the $sense of"
    }
    return $best
}

# the row of a forced-code sweep record (calsweep_points.csv or calsweep.csv) at CORNER's own supply
# and temperature (CORNER a dict from limits::corners), with CODE where given; an error where the
# record has none, or a point that did not run
proc datasheet::point_at {record corner {code ""}} {
    set found {}
    foreach row [dict get $record rows] {
        if {[dict get $row corner] ne [dict get $corner name] || [datasheet::number $row vdd] != [dict get $corner vdd]
                || [datasheet::number $row temp] != [dict get $corner temp] || ($code ne "" && [dict get $row code] != $code)} {
            continue
        }
        if {[dict exists $row status] && [dict get $row status] ne "ok"} {
            error "datasheet: the forced-code sweep at [dict get $corner name] did not run ([dict get $row status])"
        }
        lappend found $row
    }
    if {![llength $found]} {
        error "datasheet: the record has no row at [dict get $corner name][expr {$code ne "" ? ", code $code" : ""}]"
    }
    return $found
}

# the bitline voltage at which Q first falls to QB (the write sweep's flip), interpolated between
# samples as ngspice's measure does; an error where the cell never flips or starts flipped
proc datasheet::flip {bl q qb} {
    if {[llength $bl] != [llength $q] || [llength $bl] != [llength $qb] || [llength $bl] < 2} {
        error "datasheet: the write sweep's columns differ in length"
    }
    set previous [expr {[lindex $q 0] - [lindex $qb 0]}]
    if {$previous <= 0} {
        error "datasheet: the cell of the write sweep does not start storing 1"
    }
    for {set i 1} {$i < [llength $bl]} {incr i} {
        set gap [expr {[lindex $q $i] - [lindex $qb $i]}]
        if {$gap <= 0} {
            set share [expr {$previous / ($previous - $gap)}]
            return [expr {[lindex $bl $i-1] + $share * ([lindex $bl $i] - [lindex $bl $i-1])}]
        }
        set previous $gap
    }
    error "datasheet: the cell of the write sweep never flips"
}

# the markdown text with each paragraph of prose wrapped at WIDTH columns; tables, headings,
# images, comments and fenced code are left as they are
proc datasheet::wrap {text {width 100}} {
    set out {}
    set paragraph {}
    set fenced 0
    foreach line [concat [split $text \n] [list ""]] {
        set prose [expr {!$fenced && [string trim $line] ne "" && ![regexp {^(\||#|!\[|<!--|```)} $line]}]
        if {$prose} {
            lappend paragraph {*}[regexp -all -inline {\S+} $line]
            continue
        }
        if {[llength $paragraph]} {
            set current ""
            foreach word $paragraph {
                if {$current ne "" && [string length "$current $word"] > $width} {
                    lappend out $current
                    set current $word
                } else {
                    set current [expr {$current eq "" ? $word : "$current $word"}]
                }
            }
            lappend out $current
            set paragraph {}
        }
        if {[string match "```*" $line]} {
            set fenced [expr {!$fenced}]
        }
        lappend out $line
    }
    return [join [lrange $out 0 end-1] \n]
}

# a signoff sim run that make datasheet makes itself: its command and its run folder
proc datasheet::simulate {work bench} {
    set out [file join $work $bench]
    set command [list signoff sim signoff/sram.toml $bench --corner tt --samples 0 -j 1 --out $out]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "datasheet: `[join $command]` failed: [lindex [split [string trim $output] \n] end]"
    }
    set folder [file join $out spec $bench tt]
    if {![file isdirectory $folder]} {
        error "datasheet: `[join $command]` left no run folder $folder"
    }
    return [list "signoff sim signoff/sram.toml $bench --corner tt --samples 0" $folder]
}

proc datasheet::main {argv} {
    set root [pwd]
    set signoff [file join build signoff]
    set records [file join doc records]
    set out [file join doc datasheet.md]
    foreach {option value} $argv {
        switch -- $option {
            -signoff {set signoff $value}
            -records {set records $value}
            -out {set out $value}
            default {error "datasheet: unknown option $option"}
        }
    }
    set images [file join [file dirname $out] datasheet]
    set work [file join build datasheet]
    file mkdir $images $work
    set limits [limits::corners signoff/sram.limits.toml]
    set corners [lmap corner $limits {dict get $corner name}]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit unknown
    }
    set fills [dict create]

    # inputs, all read before anything is written
    set sram_path [file join $signoff sram report.json]
    set column_path [file join $signoff column report.json]
    set sram [datasheet::report $sram_path]
    set column [datasheet::report $column_path]
    set values [datasheet::values [file join $signoff sram spec values.csv]]
    set column_values [datasheet::values [file join $signoff column spec values.csv]]
    set points [datasheet::record [file join $records calsweep_points.csv]]
    set sweep [datasheet::record [file join $records calsweep.csv]]
    set drift [datasheet::record [file join $records calsweep_drift.csv]]
    lassign [setup_hold::read_record [file join $records setup_hold.md]] times shruns
    set readme [datasheet::slurp README.md README]
    set charge [datasheet::markdown_table $readme {group holds {read (pC)} {write (pC)} {mean current (uA)}}]
    lassign [datasheet::pin_block [datasheet::slurp doc/datasheet.in.md template]] template described
    set ports [datasheet::ports spice/jasper_sram.spice jasper_sram]
    set models [glob -nocomplain -directory $records model_points.csv]
    set layout_log [datasheet::slurp build/column/magic.log "layout log (make column-layout)"]
    if {![regexp -line {^column: ([0-9.]+) x ([0-9.]+) um} $layout_log -> layout_width layout_height]} {
        error "datasheet: build/column/magic.log gives no size of the column"
    }

    set sram_run [datasheet::run_words $sram $sram_path $root]
    set column_run [datasheet::run_words $column $column_path $root]
    set sweep_source [dict get $points source]
    if {![regexp {commit (.*)$} $sweep_source -> sweep_commit]} {
        error "datasheet: the forced-code sweep record names no commit in its first line"
    }
    set shcommits [lsort -unique [lmap {corner run} $shruns {dict get $run commit}]]

    # generated line, summary and runs
    set stamp [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    dict set fills generated "<!-- generated by make datasheet (scripts/datasheet.tcl) from doc/datasheet.in.md on $stamp, commit $commit: edit those, not this file -->"
    lassign [datasheet::worst $values read_access max] access
    lassign [datasheet::worst $values supply_current max] current
    lassign [datasheet::worst $values calibration_cycles max] cycles
    lassign [datasheet::worst $values read_snm min] snm
    lassign [datasheet::worst $values write_margin min] margin
    set rows {}
    lappend rows [list organisation "16 words of 16 bits, 6T cells" - -]
    lappend rows [list clock "125 MHz" - -]
    lassign [datasheet::extreme $access max] where value
    lappend rows [list "read access, worst corner" "[datasheet::shown $value] ns ($where)" "sign-off run, macro bench" "extracted column 15, periphery schematic"]
    lassign [datasheet::extreme $current max] where value
    lappend rows [list "supply current at 125 MHz, alternating read and write" "[datasheet::shown $value 4] mA ($where)" "sign-off run, macro bench" "transistors, extracted column 15"]
    lassign [datasheet::extreme $cycles max] where value
    lappend rows [list "calibration, reset release to DONE" "[datasheet::shown $value] cycles ($where)" "sign-off run, macro bench" "transistors with the controller"]
    set setups [dict create]
    set holds [dict create]
    dict for {corner found} $times {
        dict for {class pair} $found {
            dict set setups "$class at $corner" [lindex $pair 0]
            dict set holds "$class at $corner" [lindex $pair 1]
        }
    }
    lassign [datasheet::extreme $setups max] setup_where setup
    lassign [datasheet::extreme $holds max] hold_where hold
    lappend rows [list "input setup and hold to CLK at the core's input latches, worst (not at the macro's pins: *Input setup and hold*)" "setup $setup ps ($setup_where), hold $hold ps ($hold_where)" "setup and hold record" "schematic, nominal devices"]
    lassign [datasheet::extreme $snm min] where value
    lappend rows [list "read static noise margin, worst of 256 cells" "[datasheet::shown $value] mV ($where)" "sign-off run, cell_snm bench" schematic]
    lassign [datasheet::extreme $margin min] where value
    lappend rows [list "write margin, worst of 256 cells" "[datasheet::shown $value] mV ($where)" "sign-off run, cell_write bench" schematic]
    lappend rows [list "critical column" "$layout_width x $layout_height um" "make column-layout" layout]
    dict set fills summary [datasheet::table {figure value run source} $rows]
    dict set fills runs "The sign-off run is $sram_run, and the column's sign-off run is $column_run. The forced-code sweep record (*Forced-code sweep records*) was made at commit $sweep_commit, and the setup and hold record (*Input latch setup and hold*) at commit [join $shcommits { and }]. The read butterfly and the write sweep below come from nominal runs at tt that `make datasheet` made at commit $commit."

    # pins and corners
    dict set fills pins [join [datasheet::pin_table $ports $described] \n]
    set rows {}
    foreach corner $limits {
        set passives [expr {[dict exists $corner res] ? "[dict get $corner res]" : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    dict set fills corners [datasheet::table {corner process {supply (V)} {temperature (C)} {wiring and passives}} $rows]

    # read access
    lassign [datasheet::worst $values read_access max] found count
    set state [datasheet::state [datasheet::item $sram spec read_access]]
    lassign [datasheet::worst $values read_access_typical max] stretch
    set rows {}
    foreach {corner value} [datasheet::by_corner $corners $found] {
        lappend rows [list $corner $value [expr {$corner eq "tt" ? "4.0 (stretch 2.5)" : "4.0"}]]
    }
    dict set fills access "[datasheet::table {corner {read access, worst of the samples (ns)} {limit (ns)}} $rows]\n\nThe row is $state over $count runs. The stretch goal at tt is [expr {[dict get $stretch tt] <= 2.5 ? "met" : "not met"}]. Source: the sign-off run's macro bench (the whole macro with the controller, column 15 extracted, columns 0 to 14 the column's level with the drawn wiring lumped, the periphery as schematic)."
    set dots {}
    set xnames {}
    set index 0
    set top 4.4
    foreach corner $corners {
        incr index
        dict set xnames $index $corner
        foreach value $values {
            if {[dict get $value row] eq "read_access" && [dict get $value corner] eq $corner} {
                lappend dots $index [dict get $value value]
                set top [expr {max($top, [dict get $value value] * 1.1)}]
            }
        }
    }
    set series [list [dict create colour #1f5fbf style dots label "each sample" points $dots]]
    lappend series [dict create colour #c03030 style line label "limit, 4.0 ns" points [list 0.5 4.0 [expr {$index + 0.5}] 4.0]]
    lappend series [dict create colour #e08a00 style line label "stretch at tt, 2.5 ns" points {0.7 2.5 1.3 2.5}]
    datasheet::draw [datasheet::chart "read access after calibration, whole macro, 2 samples a corner" corner "access (ns)" \
        [list 0.5 [expr {$index + 0.5}]] [list 0 $top] $series $xnames] [file join $images access.png] $work "the sign-off run's read_access values"

    # access against code, nominal, from the forced-code sweep
    set rows {}
    set gaps {}
    set savings {}
    foreach corner $limits {
        set point [lindex [datasheet::point_at $points $corner] 0]
        set longest [tcl::mathfunc::max {*}[lmap read [datasheet::point_at $sweep $corner 15] {datasheet::number $read access_ns}]]
        set calibrated [datasheet::number $point access_ns]
        lappend rows [list [dict get $corner name] [dict get $point cal_code] [datasheet::shown $calibrated] [datasheet::shown $longest]]
        lappend gaps [expr {abs($calibrated - [dict get $access [dict get $corner name]])}]
        lappend savings [expr {$longest - $calibrated}]
    }
    dict set fills access_sweep "The forced-code sweep reads word 15 at every code with nominal devices, column 15 extracted. At the calibrated code its access lies within [datasheet::shown [tcl::mathfunc::max {*}$gaps] 2] ns of the whole macro's worst sample at each corner. At the longest code (15), which a fixed sense-enable delay would need, it is up to [datasheet::shown [tcl::mathfunc::max {*}$savings]] ns longer.\n\n[datasheet::table {corner {calibrated code} {access at it (ns)} {access at code 15 (ns)}} $rows]"

    # setup and hold
    set shcorners [dict keys $times]
    set header [list class]
    foreach corner $shcorners {
        lappend header "setup at $corner (ps)" "hold at $corner (ps)"
    }
    set names [dict create cen CEN we WE a "A\[3:0\]" d "D\[15:0\]" code "code (from the controller)"]
    set rows {}
    foreach class $setup_hold::classes {
        set row [list [dict get $names $class]]
        foreach corner $shcorners {
            lassign [dict get $times $corner $class] setup hold
            lappend row $setup $hold
        }
        lappend rows $row
    }
    dict set fills setup_hold "These figures are taken at the core's input latches, not at the macro's pins. Setup and hold are measured against the rise of CLK at the core's pins, inputs and clock through kit buffers, on the timing cell, the delay line and the decoder with every input latch of the core, nominal devices, schematic (the record *Input latch setup and hold*, made by `make setup-hold`). Setup is the latest data edge at which the latch still takes the new level with its output delayed by at most 10% more than with the latch open. Hold is the earliest data edge after which its output moves by at most 10% of the supply. Each is the worse of a 1 and a 0. A negative setup means that the data may change after the clock's rise at the core's pins. The code's latches take the controller's outputs, not pins.\n\nAt the macro's pins CEN, WE, A and D first pass a kit mux2_1 (the port multiplexer that DONE switches from the controller to the pins) before they reach the core, while CLK goes to the core directly. So at the macro's pins setup is later and hold earlier by that cell's delay; the negative setups hold only at the core and do not allow data at the macro's pins to change after the clock's rise. This datasheet gives no setup or hold measured at the macro's pins.\n\n[datasheet::table $header $rows]"

    # supply current
    lassign [datasheet::worst $values supply_current max] found count
    set state [datasheet::state [datasheet::item $sram spec supply_current]]
    set samples [lmap value $values {expr {[dict get $value row] eq "supply_current" ? [datasheet::shown [dict get $value value] 4] : [continue]}}]
    dict set fills supply "The average supply current at 125 MHz, with reads and writes alternating after calibration, is [join $samples { and }] mA in the [llength $samples] samples at tt (the sign-off run's macro bench, column 15 extracted and the periphery as schematic, every part that toggles counted and the controller's clock gated after DONE). The specification's limit is 0.35 mA, which is $state."
    set rows {}
    foreach row $charge {
        lappend rows $row
    }
    dict set fills charge "The charge a cycle and the mean current of each group of blocks come from a copy of the macro bench with one supply a group, tt sample 1 (`make supply-split CORNER=tt`). That copy runs every column on the column's level without its wire loads, so the array and sense groups read low, and it was run before SAE and ISO were moved after the wordline's closing tap: it predates the present timing.\n\n[datasheet::table {group holds {read (pC)} {write (pC)} {mean current (uA)}} $rows]"

    # calibration
    lassign [datasheet::worst $values calibration_cycles max] cycles
    set firsts [dict create]
    foreach value $values {
        if {[dict get $value row] eq "first_pass_in_range"} {
            dict lappend firsts [dict get $value corner] [datasheet::shown [dict get $value value]]
        }
    }
    if {![dict size $firsts]} {
        error "datasheet: the run has no value of the row first_pass_in_range"
    }
    set state [datasheet::state [datasheet::item $sram spec calibration_cycles]]
    set rows {}
    foreach corner $limits {
        set name [dict get $corner name]
        set nominal [lindex [datasheet::point_at $points $corner] 0]
        if {![dict exists $cycles $name] || ![dict exists $firsts $name]} {
            error "datasheet: the run has no calibration at $name"
        }
        lappend rows [list $name [datasheet::shown [dict get $cycles $name]] [join [dict get $firsts $name] ", "] \
            "[dict get $nominal first_pass_code] and [dict get $nominal cal_code]" [datasheet::shown [datasheet::number $nominal dv_cal_mv]]]
    }
    dict set fills calibration "Calibration ends within the specification's 40 cycles of the release of RST_N, which is $state. The first passing code of the whole macro's search is given for each mismatch sample. The forced-code sweep gives the first pass and the calibrated code with nominal devices, and the bitline split at sense enable there (column 15 extracted).\n\n[datasheet::table {corner {DONE after (cycles, worst of the samples)} {first pass, each sample} {first pass and calibrated code, nominal} {split at SAE at the calibrated code, nominal (mV)}} $rows]\n\nThe shmoo below shows each point of the forced-code sweep (every corner, and each process at both ends of the supply and temperature ranges): pass or fail at every code, the least split over both words, and the calibrated code framed."

    # drift after calibration
    set pairs [dict get $drift rows]
    set marked [lmap row $pairs {expr {[dict get $row worst] eq "1" ? $row : [continue]}}]
    if {[llength $marked] != 1} {
        error "datasheet: the drift record marks [llength $marked] worst pairs, not one"
    }
    set worst [lindex $marked 0]
    set failing [llength [lmap row $pairs {expr {[dict get $row pass] ? [continue] : 1}}]]
    set low [llength [lmap row $pairs {expr {[datasheet::number $row dv_mv] < 100 ? 1 : [continue]}}]]
    set risen [expr {[dict get $worst to_vdd] > [dict get $worst from_vdd] || [dict get $worst to_temp] > [dict get $worst from_temp]}]
    lassign [datasheet::worst $values drift_split min] driftfound
    set state [datasheet::state [datasheet::item $sram spec drift_split]]
    set text "A code calibrated at one end of the supply and temperature ranges and used at the other reads [expr {$failing ? "with errors in $failing of [llength $pairs] cases" : "without error in all [llength $pairs] cases"}] of the forced-code sweep (each process both ways, nominal devices). "
    append text "The least split at sense enable, [datasheet::shown [datasheet::number $worst dv_mv]] mV, is left where the code was found in [dict get $worst process] at [dict get $worst from_vdd] V and [dict get $worst from_temp] C (code [dict get $worst code]) and used at [dict get $worst to_vdd] V and [dict get $worst to_temp] C"
    if {$low} {
        append text ", below the 100 mV that the specification asks at sense enable. The sign-off run's drift bench repeats that case on the whole macro in test mode (column 15 extracted, mismatch off): [join [lmap {corner value} $driftfound {datasheet::shown $value}] {, }] mV, which is $state. Calibrate again (pulse RST_N) after the supply or the temperature has [expr {$risen ? "risen" : "fallen"}] since the last calibration."
    } else {
        append text ". Every case keeps at least 100 mV, so the calibration holds over the ranges."
    }
    dict set fills drift $text

    # cell stability
    lassign [datasheet::worst $values read_snm min] snm
    lassign [datasheet::worst $values write_margin min] margin
    set rows {}
    foreach corner $corners {
        if {![dict exists $snm $corner] || ![dict exists $margin $corner]} {
            error "datasheet: the run has no read SNM or write margin at $corner"
        }
        lappend rows [list $corner [datasheet::shown [dict get $snm $corner]] [datasheet::shown [dict get $margin $corner]]]
    }
    set snm_state [datasheet::state [datasheet::item $sram spec read_snm]]
    set margin_state [datasheet::state [datasheet::item $sram spec write_margin]]
    lassign [datasheet::simulate $work cell_snm] snm_command snm_folder
    lassign [datasheet::simulate $work cell_write] write_command write_folder
    dict set fills stability "[datasheet::table {corner {read SNM, worst of 256 (mV)} {write margin, worst of 256 (mV)}} $rows]\n\nThe limits are the specification's 120 mV of read SNM, which is $snm_state, and 300 mV of write margin, which is $margin_state (the sign-off run's cell_snm and cell_write benches, 16 mismatch samples of 16 cells a corner, schematic). The plots are one cell with nominal devices at tt (`$snm_command` and `$write_command`, schematic)."

    # read butterfly: cell x0, q forced then qb forced
    set forced_q [snm::curves [snm::read_table [file join $snm_folder butterfly_q.dat]] qb]
    set forced_qb [snm::curves [snm::read_table [file join $snm_folder butterfly_qb.dat]] q]
    lassign [dict get $forced_q x0] qs qbs
    lassign [dict get $forced_qb x0] qbs2 qs2
    set lobes [snm::butterfly $qs $qbs $qs2 $qbs2]
    set vdd [lindex $qs end]
    set one [list]
    foreach x $qs y $qbs {lappend one $x $y}
    set two [list]
    foreach x $qs2 y $qbs2 {lappend two $x $y}
    datasheet::draw [datasheet::chart "read butterfly at tt, nominal, one cell: SNM [format %.0f [expr {1000 * [lindex $lobes 2]}]] mV" \
        "Q (V)" "QB (V)" [list 0 $vdd] [list 0 $vdd] [list \
            [dict create colour #1f5fbf style line label "QB with Q forced" points $one] \
            [dict create colour #c03030 style line label "Q with QB forced" points $two]]] \
        [file join $images butterfly.png] $work "`$snm_command`"

    # write sweep: cell x0 storing 1, bitline falling
    set table [waves::read [file join $write_folder write_sweep.dat]]
    set bl [waves::column $table v(bl0)]
    set q [waves::column $table v(x0.q)]
    set qb [waves::column $table v(x0.qb)]
    set flip [datasheet::flip $bl $q $qb]
    set qline {}
    set qbline {}
    foreach b $bl a $q c $qb {
        lappend qline $b $a
        lappend qbline $b $c
    }
    datasheet::draw [datasheet::chart "write sweep at tt, nominal, one cell storing 1: flips at BL = [format %.0f [expr {1000 * $flip}]] mV" \
        "BL (V), falling slowly with the wordline on" "node (V)" [list 0 $vdd] [list 0 [expr {$vdd * 1.05}]] [list \
            [dict create colour #1f5fbf style line label Q points $qline] \
            [dict create colour #c03030 style line label QB points $qbline]]] \
        [file join $images write_margin.png] $work "`$write_command`"

    # read-path model
    if {[llength $models]} {
        set text "The read-path model (model/, real-number SystemVerilog) is fitted at each point to short transistor runs of its blocks and compared with a transistor read of word 15 at the calibrated code, column 15 extracted. Each point of the calsweep record, from \`make model\` (doc/records/model_points.csv; the model's 16 codes beside the transistors' are in model_sweep.csv, and the disagreements in model.md):"
        foreach path $models {
            set record [datasheet::record $path]
            append text "\n\n[dict get $record source]:\n\n"
            append text [datasheet::table [dict get $record header] [lmap row [dict get $record rows] {dict values $row}]]
        }
    } else {
        set text "The read-path model is not built yet, so this datasheet gives no model figure and no agreement with the extracted column. The sign-off's pending list holds the model and its agreement row."
    }
    if {![catch {datasheet::worst $values model_agreement max} found]} {
        append text "\n\nAgreement of the model with the extracted column's access time, from the sign-off run: [join [lmap {corner value} [lindex $found 0] {string cat "$corner " [datasheet::shown $value] " %"}] {, }] (limit 10%), [datasheet::state [datasheet::item $sram spec model_agreement]]."
    }
    foreach {row what limit} {model_split "split at SAE" "20%" model_first_pass "first passing code" "one code"} {
        if {![catch {datasheet::worst $values $row max} found]} {
            append text " The model's $what against the transistors': [join [lmap {corner value} [lindex $found 0] {string cat "$corner " [datasheet::shown $value]}] {, }] (limit $limit), [datasheet::state [datasheet::item $sram spec $row]]."
        }
    }
    dict set fills model $text

    # layout
    set drc [datasheet::item $column drc column]
    set lvs [datasheet::item $column lvs column]
    set pex [datasheet::item $column pex column]
    if {![dict exists $column figures column.area_um2]} {
        error "datasheet: the column's report gives no area"
    }
    set area [dict get $column figures column.area_um2]
    if {abs($area - $layout_width * $layout_height) > 0.01 * $area} {
        error "datasheet: the column's report gives $area um2, the layout $layout_width x $layout_height um: the report is of another layout"
    }
    lassign [datasheet::worst $column_values column_pattern max] errors count
    set state [datasheet::state [datasheet::item $column spec column_pattern]]
    dict set fills layout "The critical column (16 bitcells, precharge and equaliser, sense amplifier and write driver) is drawn by a Magic script under the kit's logic rules: $layout_width x $layout_height um, [datasheet::shown $area 5] um2, the bitcell [expr {[regexp -line {bitcell ([0-9.]+ x [0-9.]+ um)} $layout_log -> cell] ? $cell : "of the drawn pitch"}] (make column-layout). In the column's sign-off run, DRC finds [dict get $drc text] ([dict get $drc status]), LVS [dict get $lvs text] ([dict get $lvs status]), and the extraction gives [dict get $pex text] ([dict get $pex status]). The drawn and extracted column alone, every cell written and read as 0 and as 1 at 125 MHz, gives [join [lmap {corner value} [datasheet::by_corner $corners $errors] {string cat $corner " " $value}] {, }] wrong bits over $count runs, which is $state."

    # sign-off state
    set lines {}
    foreach report [list $sram $column] {
        set missed {}
        dict for {check result} [dict get $report checks] {
            foreach item [dict get $result items] {
                if {[dict get $item status] ne "pass"} {
                    set words [expr {[dict exists $item pending] ? "open: [dict get $item pending]" : "[dict get $item status]: [dict get $item text]"}]
                    lappend missed "| [dict get $report name] | $check | [dict get $item name] | [string map {| /} $words] |"
                }
            }
        }
        lappend lines "The sign-off of [dict get $report name] ends [dict get $report verdict][expr {[llength [dict get $report not_run]] ? ", with [join [dict get $report not_run] {, }] not run" : ""}]."
        if {[llength $missed]} {
            lappend lines "" "| configuration | check | item | state |" "|---|---|---|---|" {*}$missed
        }
        lappend lines ""
    }
    dict set fills signoff [string trim [join $lines \n]]

    # the template's first line is its own comment
    set body [join [lrange [split $template \n] 1 end] \n]
    set text [datasheet::wrap [datasheet::fill $body $fills]]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $out and [join [lmap name {access butterfly write_margin} {file join $images $name.png}] {, }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
