#!/usr/bin/env tclsh
# Usage: tclsh tcl/results.tcl [--partial "what was run"] [BUILD] [OUTPUT]

package require json
package require csv

namespace eval results {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configurations {
        golockin_column signoff/golockin_column.toml
        pixel signoff/pixel.toml
        bias signoff/bias.toml
        readout signoff/readout.toml
        column signoff/column.toml
    }
    # Configurations of drawn cells, whose DRC and LVS the page lists
    variable drawn {pixel bias readout column}
    variable sizes {area_um2 width_um height_um}

    # NETLIST OF EACH BENCH
    # values.csv marks a run "schematic" as soon as one cell of its bench has no layout,
    # and "configured" for a command, so it cannot name these: noise and model simulate
    # Magic's extraction of the pixel beside the schematic bias and readout, and the
    # column and pixel decks include the reduced extraction themselves.
    variable netlists {
        column    {reduced extraction, eight pixels}
        pixel     {reduced extraction, seven neighbours' couplings}
        noise     {Magic's extraction}
        model     {model against Magic's extraction}
        tile64    {model}
        sequencer {model, RTL in Icarus}
        flow      {routed sequencer}
    }

    # Written by make results and make plots, so left out of the dirty test
    variable generated {
        doc/results.rst doc/amplitude_phase.png doc/amplitude_iref.png
        doc/amplitude_depth.png doc/noise_breakdown.png
    }
}

# CONFIGURATION
proc results::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { return [string range $line 0 [expr {$index - 1}]] }
        incr index
    }
    return $line
}

proc results::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} { return $string }
    if {[string is double -strict $text] || $text in {true false}} { return $text }
    if {[regexp {^\[([^\[\]]*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ","] {
            if {[string trim $item] ne ""} { lappend items [toml_value $item $where] }
        }
        return $items
    }
    # Inline tables (at, params) are kept as written; nothing here reads them
    if {[regexp {^\{.*\}$} $text]} { return $text }
    error "$where: cannot read the value '$text'"
}

# Corners, [[spec]] rows and [[fault]] entries of a configuration, included files first
proc results::read_config {path} {
    variable root
    set file [file join $root $path]
    if {![file exists $file]} { error "missing configuration: $path" }
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel

    set config [dict create corners {} rows {} faults {}]
    set table ""
    set entry {}
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next] || [regexp {^\[([\w.]+)\]$} $line -> next]} {
            switch -- $table {
                corner { dict lappend config corners [dict get $entry name] }
                spec { dict lappend config rows [dict merge {statistic worst samples 0 stretch false corners {} unit ""} $entry [list origin $path]] }
                fault { dict lappend config faults [dict merge $entry [list origin $path]] }
            }
            # A plain table such as [spice] is kept apart, since its keys (include) are not
            # the configuration's own
            set table [expr {[string match {\[\[*} $line] ? $next : "\[$next\]"}]
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        set value [toml_value $value "$path:$number"]
        if {$table eq "" && $key eq "include"} {
            set included [read_config $value]
            foreach part {corners rows faults} {
                dict set config $part [concat [dict get $config $part] [dict get $included $part]]
            }
        }
        if {$table in {corner spec fault}} { dict set entry $key $value }
    }
    foreach row [dict get $config rows] {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "[dict get $row origin]: a \[\[spec\]\] row has no $key" }
        }
    }
    return $config
}

# RUN
proc results::read_run {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} { error "missing report: $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$path is not a JSON report: $report"
    }
    foreach key {name verdict not_run figures checks inputs} {
        if {![dict exists $report $key]} { error "$path has no section '$key'" }
    }
    if {[dict get $report verdict] ni {PASS OPEN PARTIAL FAIL}} {
        error "$path: unknown verdict '[dict get $report verdict]'"
    }
    dict for {name check} [dict get $report checks] {
        foreach key {status items notes} {
            if {![dict exists $check $key]} { error "$path: check $name has no '$key'" }
        }
        foreach item [dict get $check items] {
            foreach key {name status text} {
                if {![dict exists $item $key]} { error "$path: an item of check $name has no '$key'" }
            }
        }
    }

    set values {}
    if {"spec" ni [dict get $report not_run]} {
        if {![dict exists $report checks spec]} { error "$path has no section 'checks.spec'" }
        set values [read_values [file join $folder spec values.csv]]
    }
    return [dict create path $path report $report values $values]
}

# The values that signoff judged, one line for each corner, condition and sample
proc results::read_values {path} {
    if {![file exists $path]} { error "missing values: $path" }
    set channel [open $path]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[string trimright [lindex $lines 0] "\r"] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line "\r"]]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Each file that the run read must still be as it was, so that the commit named is the run's
proc results::check_inputs {run} {
    variable root
    dict for {path hash} [dict get $run report inputs] {
        set file [file join $root $path]
        if {![file exists $file]} { error "[dict get $run path]: the run read $path, which is gone" }
        if {[lindex [exec sha256sum $file] 0] ne $hash} {
            error "[dict get $run path]: $path has changed since the run"
        }
    }
}

proc results::commit {} {
    variable root
    variable generated
    set hash [exec git -C $root rev-parse --short HEAD]
    set excluded [lmap path $generated { string cat ":!" $path }]
    set changes [exec git -C $root status --porcelain -- . {*}$excluded]
    return [expr {$changes eq "" ? $hash : "$hash-dirty"}]
}

# ROWS
proc results::margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    tcl::mathfunc::min {*}$margins
}

# The record nearest to failing; of equal ones, the first, as signoff takes it
proc results::worst {row records} {
    set chosen [lindex $records 0]
    foreach record [lrange $records 1 end] {
        if {[margin $row [dict get $record value]] < [margin $row [dict get $chosen value]]} {
            set chosen $record
        }
    }
    return $chosen
}

proc results::number {value digits} {
    if {$value == 0} { return 0 }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    if {$magnitude < -3 || $magnitude > 5} { return [format %.${digits}g $value] }
    set text [format %.[expr {max(0, $digits - 1 - $magnitude)}]f $value]
    if {[string first . $text] >= 0} { set text [string trimright [string trimright $text 0] .] }
    return $text
}

# Rounding never moves a figure onto or across its limit
proc results::shown {row value} {
    foreach digits {4 5 6 7 8} {
        set text [number $value $digits]
        set faithful 1
        foreach key {min max} {
            if {![dict exists $row $key]} continue
            set bound [dict get $row $key]
            if {($value > $bound) != ($text > $bound) || ($value < $bound) != ($text < $bound)} { set faithful 0 }
        }
        if {$faithful} { return $text }
    }
    return [format %.9g $value]
}

proc results::limits_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [format %.7g [dict get $row min]]" }
    if {[dict exists $row max]} { lappend parts "at most [format %.7g [dict get $row max]]" }
    join $parts ", "
}

proc results::limit_column {row} {
    set parts {}
    foreach key {min max} {
        if {[dict exists $row $key]} { lappend parts "$key [format %.7g [dict get $row $key]]" }
    }
    set text [string trim "[join $parts ", "] [dict get $row unit]"]
    set samples [dict get $row samples]
    if {[dict get $row statistic] ne "worst"} {
        append text ", [dict get $row statistic] of $samples samples"
    } elseif {$samples > 0} {
        append text ", each of $samples samples"
    }
    return $text
}

# signoff's text of a measured row: VALUE UNIT (LIMITS) at WHERE[; N values from A to B[, K outside]]
proc results::parse_text {text} {
    if {![regexp {^(\S+)(?: (\S+))? \((at [^()]*)\) at (.+)$} $text -> value unit limits rest]
            || ![string is double -strict $value]} {
        return {}
    }
    set count 1
    if {[regexp {^(.*); (\d+) values from \S+ to [^,\s]+(?:, \d+ outside)?$} $rest -> where count]} {
        set rest $where
    }
    dict create value $value unit $unit limits $limits where $rest count $count
}

proc results::same_number {first second} {
    expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second))}
}

proc results::netlist {row records} {
    variable netlists
    set bench [lindex [split [dict get $row figure] .] 0]
    set names {}
    foreach record $records {
        if {[string match "the bounding box of *" [dict get $record where]]} {
            set name "drawn layout"
        } elseif {[dict exists $netlists $bench]} {
            set name [dict get $netlists $bench]
        } else {
            switch -- [dict get $record netlist] {
                schematic { set name schematic }
                layout { set name "Magic's extraction" }
                default { error "row [dict get $row name]: values.csv gives the netlist '[dict get $record netlist]', and no netlist is named for bench $bench" }
            }
        }
        if {$name ni $names} { lappend names $name }
    }
    if {[llength $names] > 1} { error "row [dict get $row name] ran on more than one netlist: [join $names {, }]" }
    return [lindex $names 0]
}

# One row of the run: its figure at each corner, where the worst lies, netlist and verdict
proc results::row_result {row run corners partial} {
    variable netlists
    variable sizes
    set name [dict get $row name]
    set path [dict get $run path]
    set report [dict get $run report]
    set result [dict create name $name limit [limit_column $row] reason ""]
    set row_corners [expr {[llength [dict get $row corners]] ? [dict get $row corners] : $corners}]
    foreach corner $row_corners {
        if {$corner ni $corners} { error "row $name names corner $corner, which the configuration does not have" }
    }

    if {"spec" in [dict get $report not_run]} {
        if {!$partial} { error "$path: the spec check was not run" }
        foreach corner $corners { dict set result figures $corner [expr {$corner in $row_corners ? "not run" : "n/a"}] }
        return [dict merge $result {at "not run" netlist "not run" verdict "not run"}]
    }

    # Item of a binding row, or the note of a stretch row
    set found 0
    if {[dict get $row stretch]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> noted words said] && $noted eq $name} {
                set found 1
                set text $said
                set verdict "stretch, $words"
                set measured [expr {$words ne "not measured"}]
            }
        }
    } else {
        foreach item [dict get $report checks spec items] {
            if {[dict get $item name] ne $name} continue
            set found 1
            set text [dict get $item text]
            set status [dict get $item status]
            set measured [expr {[parse_text $text] ne {}}]
            if {$status ni {pass fail error}} { error "$path: row $name has the status '$status'" }
            set verdict [dict get {pass met fail missed error error} $status]
            if {$status eq "fail" && !$measured} { set verdict "not measured" }
            if {[dict exists $item pending]} { set verdict "open ($verdict)" }
        }
    }
    if {!$found} {
        if {!$partial} { error "$path has no item for row $name" }
        foreach corner $corners { dict set result figures $corner [expr {$corner in $row_corners ? "not run" : "n/a"}] }
        return [dict merge $result {at "not run" netlist "not run" verdict "not run"}]
    }
    dict set result verdict $verdict

    set records [lmap record [dict get $run values] {
        expr {[dict get $record row] eq $name ? $record : [continue]}
    }]
    if {!$measured} {
        if {[llength $records]} { error "$path: row $name has values but its text '$text' gives none" }
        if {$verdict in {met {stretch, met}}} { error "$path: row $name is met with no figure" }
        foreach corner $corners { dict set result figures $corner [expr {$corner in $row_corners ? "not measured" : "n/a"}] }
        set bench [lindex [split [dict get $row figure] .] 0]
        dict set result netlist [expr {[dict exists $netlists $bench] ? [dict get $netlists $bench] : "not measured"}]
        return [dict merge $result [list at "not measured" reason $text]]
    }

    # The item's figure must be the worst of values.csv
    set parsed [parse_text $text]
    if {$parsed eq {}} { error "$path: cannot read the text of row $name: '$text'" }
    if {![llength $records]} { error "$path: row $name has a figure but no line in values.csv" }
    set worst [worst $row $records]
    if {![same_number [dict get $parsed value] [dict get $worst value]] || [dict get $parsed where] ne [dict get $worst where]} {
        error "$path: row $name reads [dict get $parsed value] at [dict get $parsed where], values.csv [dict get $worst value] at [dict get $worst where]"
    }
    if {[dict get $parsed count] != [llength $records]} {
        error "$path: row $name has [dict get $parsed count] values, values.csv [llength $records]"
    }
    if {[dict get $parsed limits] ne [limits_text $row]} {
        error "$path: row $name was judged against '[dict get $parsed limits]', and the configuration gives '[limits_text $row]'"
    }
    if {[dict get $parsed unit] ne [dict get $row unit]} {
        error "$path: row $name is in '[dict get $parsed unit]', and the configuration gives '[dict get $row unit]'"
    }
    set figures [dict get $report figures]
    if {!([dict exists $figures spec.$name] && [same_number [dict get $figures spec.$name] [dict get $worst value]])
            && !([dict exists $figures spec.$name.schematic] && [same_number [dict get $figures spec.$name.schematic] [dict get $worst value]])} {
        error "$path: the figure spec.$name is missing or differs from row $name"
    }

    # Figure at each corner, the worst over its conditions and samples
    set sized [expr {[lindex [split [dict get $row figure] .] end] in $sizes}]
    set groups [dict create]
    foreach record $records {
        set corner [lindex [split [dict get $record where] " ,"] 0]
        if {$corner in $corners} {
            dict lappend groups $corner $record
        } elseif {$sized && [string match "the bounding box of *" [dict get $record where]]} {
            dict lappend groups [lindex $corners 0] $record
        } else {
            error "$path: row $name has a value at '[dict get $record where]', which names no corner"
        }
    }
    foreach corner $corners {
        if {[dict exists $groups $corner]} {
            if {$corner ni $row_corners && !$sized} { error "$path: row $name has values at $corner, which is not one of its corners" }
            dict set result figures $corner [shown $row [dict get [worst $row [dict get $groups $corner]] value]]
        } elseif {$corner in $row_corners && !$sized} {
            error "$path: row $name has no figure at $corner"
        } else {
            dict set result figures $corner n/a
        }
    }
    dict set result at [dict get $worst where]
    dict set result netlist [netlist $row $records]
    return $result
}

# CHECKS
proc results::check_rows {run checks expected partial} {
    set report [dict get $run report]
    set lines {}
    foreach check $checks {
        if {$check in [dict get $report not_run]} {
            if {!$partial} { error "[dict get $run path]: the $check check was not run" }
            lappend lines [list $check all "not run" "left out of this run"]
            continue
        }
        if {![dict exists $report checks $check]} { error "[dict get $run path] has no section 'checks.$check'" }
        set items [dict get $report checks $check items]
        if {[dict get $report checks $check status] eq "n/a"} {
            lappend lines [list $check all n/a [join [dict get $report checks $check notes] "; "]]
            continue
        }
        set names [lmap item $items { dict get $item name }]
        if {$check eq "faults"} {
            foreach fault $expected {
                if {$fault ni $names} {
                    if {!$partial} { error "[dict get $run path]: fault $fault was not tried" }
                    lappend lines [list $check $fault "not run" "left out of this run"]
                }
            }
            foreach name $names {
                if {$name ni $expected} { error "[dict get $run path]: fault $name is not in the configuration" }
            }
        }
        foreach item $items {
            set status [dict get $item status]
            if {[dict exists $item pending]} { append status " (open)" }
            set text [dict get $item text]
            set first [string first "; " $text]
            if {$first > 0} { set text [string range $text 0 [expr {$first - 1}]] }
            lappend lines [list $check [dict get $item name] $status $text]
        }
    }
    return $lines
}

# The closing line that signoff printed for the run
proc results::verdict_line {report} {
    set groups [dict create pass {} fail {} open {} n/a {}]
    dict for {name check} [dict get $report checks] {
        set status [dict get $check status]
        if {$status eq "error"} { set status fail }
        dict lappend groups $status $name
    }
    set verdict [dict get $report verdict]
    set parts [list "[llength [dict get $groups pass]] passed"]
    if {$verdict eq "FAIL" && ![llength [dict get $groups pass]] && ![llength [dict get $groups fail]]} {
        lset parts 0 "[lindex $parts 0], and a run that judges nothing fails"
    }
    foreach {words names} [list failed [dict get $groups fail] open [dict get $groups open] \
            "not applicable" [dict get $groups n/a] "not run" [dict get $report not_run]] {
        if {[llength $names]} { lappend parts "$words: [join $names {, }]" }
    }
    set line "SIGNOFF $verdict [dict get $report name]"
    if {$verdict ne "PASS"} { append line " (not signed off)" }
    return "$line: [join $parts {; }]"
}

# RESTRUCTUREDTEXT
proc results::rst {text} {
    regsub -all {[\\*`|]} $text {\\&} text
    regsub -all {_(?=\s|$)} $text {\\_} text
    return $text
}

proc results::table {header lines} {
    set widths [lmap cell $header { string length $cell }]
    foreach line $lines {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set out [list $rule]
    foreach line [concat [list $header] [list {}] $lines] {
        if {$line eq {}} { lappend out $rule; continue }
        set cells {}
        foreach cell $line width $widths { lappend cells [format %-*s $width $cell] }
        lappend out [string trimright [join $cells "  "]]
    }
    lappend out $rule
    join $out "\n"
}

proc results::section {name config run corners partial} {
    set report [dict get $run report]
    if {[dict get $report name] ne $name} { error "[dict get $run path] is a report of [dict get $report name], not $name" }
    set out [list $name [string repeat ~ [string length $name]] ""]
    lappend out "The run ended ``[verdict_line $report]``." ""

    # An item of the spec check that is no row is allowed only as an open item on the
    # pending list (a configuration with no bench yet), and is printed below the rows
    set names [lmap row [dict get $config rows] { dict get $row name }]
    set open_items {}
    if {"spec" ni [dict get $report not_run]} {
        foreach item [dict get $report checks spec items] {
            set item_name [dict get $item name]
            if {$item_name in $names || $item_name eq "corners" || [string match pending/* $item_name]} continue
            if {![dict exists $item pending]} {
                error "[dict get $run path]: the spec check has an item $item_name, which is no row of the configuration"
            }
            lappend open_items "- [rst $item_name] ([rst [dict get $item status]]): [rst [dict get $item text]]; open: [rst [dict get $item pending]]"
        }
    }

    set header [concat {Row Limit} $corners {{Worst at} Netlist Verdict}]
    set missing {}
    set origins [dict create]
    foreach row [dict get $config rows] { dict lappend origins [dict get $row origin] $row }
    dict for {origin rows} $origins {
        set lines {}
        foreach row $rows {
            set result [row_result $row $run $corners $partial]
            set line [list [rst [dict get $result name]] [rst [dict get $result limit]]]
            foreach corner $corners { lappend line [rst [dict get $result figures $corner]] }
            lappend line [rst [dict get $result at]] [rst [dict get $result netlist]] [rst [dict get $result verdict]]
            lappend lines $line
            if {[dict get $result reason] ne ""} { lappend missing "- [rst [dict get $result name]]: [rst [dict get $result reason]]" }
        }
        set words [expr {[string match *.limits.toml $origin] ? "Rows of the specification" : "Rows"}]
        lappend out "$words (``$origin``):" "" [table [lmap cell $header { rst $cell }] $lines] ""
    }
    if {[llength $missing]} {
        lappend out "Rows that the run did not measure, with signoff's reason:" "" {*}$missing ""
    }
    if {[llength $open_items]} {
        lappend out "Open items of the spec check, on the pending list:" "" {*}$open_items ""
    }

    variable drawn
    set checks [expr {$name in $drawn ? {drc lvs faults} : {faults}}]
    set faults [lmap fault [dict get $config faults] { dict get $fault name }]
    set lines [lmap line [check_rows $run $checks $faults $partial] { lmap cell $line { rst $cell } }]
    lappend out "[expr {$name in $drawn ? "DRC, LVS and planted faults" : "Planted faults"}]:" ""
    lappend out [table {Check Item Status Reading} $lines] ""
    join $out "\n"
}

# partial is "" for a whole run, else a sentence that says what was run, which the report cannot tell
proc results::page {build commit partial} {
    set cut [expr {$partial ne ""}]
    variable configurations
    set runs [dict create]
    set left {}
    dict for {name path} $configurations {
        set run [read_run [file join $build signoff $name]]
        check_inputs $run
        dict set runs $name $run
        set not_run [dict get $run report not_run]
        if {[llength $not_run]} {
            if {!$cut} { error "the run of $name left out [join $not_run {, }]: make results takes a whole run" }
            lappend left "[join $not_run {, }] ($name)"
        }
    }
    if {$cut && ![llength $left]} { error "--partial given, but every run is whole" }

    variable root
    set folder [file join $build signoff]
    if {[string first $root/ $folder] == 0} { set folder [string range $folder [string length $root/] end] }
    set out [list ".. Generated by tcl/results.tcl (make results) from the last signoff run; edit the generator, not this file." ""]
    set reports [lmap name [dict keys $configurations] { string cat "``$folder/$name/report.json``" }]
    lappend out "These are the figures of one run of each configuration at commit ``$commit``, read" \
        "from [join [lrange $reports 0 end-1] {, }] and [lindex $reports end]" \
        "with the values beside each report (``spec/values.csv``). A corner's figure is the worst" \
        "over the row's conditions and samples, and n/a marks a corner at which the row is not" \
        "judged. Open rows are listed in ``signoff/pending``." ""
    if {$cut} {
        lappend out "**This is a partial run, not a sign-off.** [rst $partial]" \
            "Checks not run: [rst [join $left {; }]]." ""
    }
    dict for {name path} $configurations {
        set config [read_config $path]
        lappend out [section $name $config [dict get $runs $name] [dict get $config corners] $cut]
    }
    return "[string trimright [join $out "\n"]]\n"
}

proc results::main {arguments} {
    variable root
    set partial ""
    if {[lindex $arguments 0] eq "--partial"} {
        set partial [string trim [lindex $arguments 1]]
        if {$partial eq ""} { error "--partial needs a sentence that says what was run" }
        set arguments [lrange $arguments 2 end]
    }
    lassign $arguments build output
    if {$build eq ""} { set build [file join $root build] }
    if {$output eq ""} { set output [file join $root doc results.rst] }
    set text [page [file normalize $build] [commit] $partial]
    set channel [open $output.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} problem]} {
        puts stderr "results: $problem"
        exit 1
    }
}
