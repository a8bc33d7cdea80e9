source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $here .. tcl results.tcl]

set project $results::root
set results::root [file join $cases results]
set results::configurations {golockin_column configs/column.toml pixel configs/pixel.toml}
set good [file join $cases results good]

proc good_run {name} {
    global good
    results::read_run [file join $good signoff $name]
}

proc column_row {name} {
    foreach row [dict get [results::read_config configs/column.toml] rows] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name"
}

proc set_item {run name key value} {
    set items [dict get $run report checks spec items]
    set index [lsearch -exact [lmap item $items { dict get $item name }] $name]
    lset items $index [dict replace [lindex $items $index] $key $value]
    dict set run report checks spec items $items
    return $run
}

proc drop_values {run name} {
    dict set run values [lmap record [dict get $run values] {
        expr {[dict get $record row] eq $name ? [continue] : $record}
    }]
    return $run
}

# A copy of the good case in the temporary folder, with its column report's text mapped
proc changed_build {mapping} {
    global good
    set build [file join [temporaryDirectory] results_build]
    file delete -force $build
    file copy $good $build
    set path [file join $build signoff golockin_column report.json]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $mapping $text]
    close $channel
    return $build
}

proc table_line {page pattern} {
    regexp -line -- $pattern $page
}

# CONFIGURATION
test config-rows {locked rows first, then the project's, with their origin} -body {
    set config [results::read_config configs/column.toml]
    list [dict get $config corners] [lmap row [dict get $config rows] { dict get $row name }] \
        [dict get [lindex [dict get $config rows] end] origin] [lmap fault [dict get $config faults] { dict get $fault name }]
} -result {{tt ss_cold ff_hot} {phase margin spread routing tile headroom} configs/column.toml weak_mirror}

test config-values {numbers, lists, a hash inside a string} -body {
    set row [column_row margin]
    list [dict get $row min] [dict exists $row max] [dict get $row statistic] \
        [dict get [column_row spread] corners] [dict get $row about]
} -result {45 0 worst {tt ss_cold ff_hot} {Phase margin at 10 and 50 nA # not a comment}}

test config-unreadable-line {a line that is no key and value fails} -body {
    set path [file join [temporaryDirectory] results_bad.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax 5"
    close $channel
    set results::root [temporaryDirectory]
    try { results::read_config results_bad.toml } finally { set results::root [file join $cases results] }
} -returnCodes error -result {results_bad.toml:4: cannot read 'max 5'}

test config-multiline-list {a list over several lines is not guessed at} -body {
    set path [file join [temporaryDirectory] results_list.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\ncorners = \[\"tt\",\n  \"ss_cold\"\]"
    close $channel
    set results::root [temporaryDirectory]
    try { results::read_config results_list.toml } finally { set results::root [file join $cases results] }
} -returnCodes error -match glob -result {results_list.toml:3: cannot read the value*}

test config-missing {a missing configuration fails} -body {
    results::read_config configs/nothing.toml
} -returnCodes error -result {missing configuration: configs/nothing.toml}

# WORST VALUE
test worst-max-both-orders {a max row takes the largest, whichever comes first} -body {
    set row {max 10}
    set low {value 3 where a}
    set high {value 5 where b}
    list [dict get [results::worst $row [list $low $high]] where] [dict get [results::worst $row [list $high $low]] where]
} -result {b b}

test worst-min-both-orders {a min row takes the smallest, whichever comes first} -body {
    set row {min 1}
    set low {value 3 where a}
    set high {value 5 where b}
    list [dict get [results::worst $row [list $low $high]] where] [dict get [results::worst $row [list $high $low]] where]
} -result {a a}

test worst-two-bounds {with min and max the value nearer its bound is the worst} -body {
    set row {min 0 max 10}
    set near_max {value 9 where a}
    set near_min {value 2 where b}
    list [dict get [results::worst $row [list $near_max $near_min]] where] [dict get [results::worst $row [list $near_min $near_max]] where]
} -result {a a}

test worst-equal {of equal values the first is taken, as signoff does} -body {
    set row {min 50}
    dict get [results::worst $row {{value 57.3 where first} {value 57.3 where second}}] where
} -result first

test corner-pick-both-orders {the corner's figure is its worst, first or second in the file} -body {
    set result [results::row_result [column_row margin] [good_run golockin_column] {tt ss_cold ff_hot} 0]
    dict get $result figures
} -result {tt 52.6 ss_cold 49 ff_hot 60.7}

# NUMBERS
test shown-digits {four significant digits, no trailing zeros} -body {
    set row {max 1000}
    lmap value {192.28313 0.021345 6638.9296 49.0 0.0 1.5e-05} { results::shown $row $value }
} -result {192.3 0.02134 6639 49 0 1.5e-05}

test shown-limit {rounding never lands on or across the limit} -body {
    list [results::shown {max 10} 9.99996] [results::shown {max 10} 10.00004] [results::shown {min 1.5} 1.49996] [results::shown {max 10} 10.0]
} -result {9.99996 10.00004 1.49996 10}

# ROWS
test page-good {the good case gives every row at every corner} -body {
    set page [results::page $good abc1234 ""]
    list [string match {.. Generated by tcl/results.tcl (make results)*} [lindex [split $page "\n"] 0]] \
        [table_line $page {^margin +min 45 deg +52\.6 +49 +60\.7 +ss_cold iref=1e-08 +schematic +met$}] \
        [table_line $page {^spread +max 0\.08 ratio, sigma/mean of 4 samples +0\.021 +0\.047 +0\.021 }] \
        [table_line $page {^phase +max 5 deg +1\.68 +n/a +n/a +tt iref=5e-08 +reduced extraction, eight pixels +met$}] \
        [table_line $page {^tile +min 0\.997 ratio +0\.9996 +0\.9997 +0\.9995 +ff_hot +model +stretch, met$}] \
        [table_line $page {^headroom +min 50 mV +132\.4 +57\.3 +43\.6 +ff_hot iref=1e-08 +schematic +open \(missed\)$}] \
        [table_line $page {^pixel_area +max 6700 um2 +6639 +n/a +n/a +the bounding box of pixel +drawn layout +met$}] \
        [table_line $page {^noise +max 200 fA/rtHz +192\.3 +199\.3 +198\.6 +ss_cold iref=5e-08 +Magic's extraction +met$}] \
        [table_line $page {^faults +weak_mirror +pass +caught by spec:margin: 31\.2 deg \(at least 45\) at ss_cold iref=1e-08$}] \
        [table_line $page {^lvs +pixel +pass +53 devices and 24 ports match$}] \
        [string match "*commit ``abc1234``*" $page]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test page-verdicts {the closing line of each run} -body {
    set page [results::page $good abc1234 ""]
    list [string match "*``SIGNOFF OPEN golockin_column (not signed off): 2 passed; open: spec``*" $page] \
        [string match "*``SIGNOFF PASS pixel: 5 passed; not applicable: lef``*" $page]
} -result {1 1}

test verdict-nothing-judged {a failed run that judged nothing says so} -body {
    results::verdict_line {name x verdict FAIL not_run {} checks {lock {status n/a}}}
} -result {SIGNOFF FAIL x (not signed off): 0 passed, and a run that judges nothing fails; not applicable: lock}

test row-not-measured {a row with no value says not measured, never a blank or a zero} -body {
    set run [set_item [good_run golockin_column] routing text "there is no \[\[bench\]\] named flow yet"]
    set run [drop_values [set_item $run routing status fail] routing]
    set result [results::row_result [column_row routing] $run {tt ss_cold ff_hot} 0]
    list [dict get $result figures] [dict get $result verdict] [dict get $result reason]
} -result {{tt {not measured} ss_cold n/a ff_hot n/a} {not measured} {there is no [[bench]] named flow yet}}

test row-stretch-notes {each stretch row reads its own note, not the last one} -body {
    set run [good_run golockin_column]
    set notes [dict get $run report checks spec notes]
    dict set run report checks spec notes [linsert $notes end "stretch row other, not measured: there is no bench"]
    set result [results::row_result [column_row tile] $run {tt ss_cold ff_hot} 0]
    list [dict get $result verdict] [dict get $result figures ff_hot]
} -result {{stretch, met} 0.9995}

test row-met-without-value {a row that passed with no value fails} -body {
    set run [drop_values [set_item [good_run golockin_column] routing text "no figure"] routing]
    results::row_result [column_row routing] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*row routing is met with no figure}

test row-garbled-text {a row's text that cannot be read fails} -body {
    set run [set_item [good_run golockin_column] margin text "49 deg at ss_cold"]
    results::row_result [column_row margin] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*row margin has values but its text '49 deg at ss_cold' gives none}

test row-missing {a row of the configuration that the report lacks fails} -body {
    set run [good_run golockin_column]
    dict set run report checks spec items [lrange [dict get $run report checks spec items] 2 end]
    results::row_result [column_row margin] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*has no item for row margin}

test row-values-disagree {the report's worst must be the worst of values.csv} -body {
    set run [good_run golockin_column]
    set values [dict get $run values]
    lset values 3 [dict replace [lindex $values 3] value 48.0]
    dict set run values $values
    results::row_result [column_row margin] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*row margin reads 49 at ss_cold iref=1e-08, values.csv 48.0 at ss_cold iref=1e-08}

test row-corner-missing {a measured row with no value at one of its corners fails} -body {
    set run [good_run golockin_column]
    dict set run values [lmap record [dict get $run values] {
        expr {[dict get $record row] eq "margin" && [string match ff_hot* [dict get $record where]] ? [continue] : $record}
    }]
    set run [set_item $run margin text "49 deg (at least 45) at ss_cold iref=1e-08; 4 values from 49 to 59.6"]
    results::row_result [column_row margin] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*row margin has no figure at ff_hot}

test row-limit-differs {a limit other than the configuration's fails} -body {
    set run [set_item [good_run golockin_column] phase text "1.68 deg (at most 6) at tt iref=5e-08"]
    results::row_result [column_row phase] $run {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*row phase was judged against 'at most 6', and the configuration gives 'at most 5'}

test row-unknown-netlist {a command bench with no named netlist fails} -body {
    set row [dict replace [column_row routing] figure other.drc_violations]
    results::row_result $row [good_run golockin_column] {tt ss_cold ff_hot} 0
} -returnCodes error -match glob -result {*values.csv gives the netlist 'configured', and no netlist is named for bench other}

test row-spec-not-run {a partial run marks a row not run} -body {
    set run [good_run golockin_column]
    dict set run report not_run {spec}
    dict get [results::row_result [column_row margin] $run {tt ss_cold ff_hot} 1] figures
} -result {tt {not run} ss_cold {not run} ff_hot {not run}}

# REPORTS
test report-missing {a missing report fails} -body {
    results::page [file join $cases results nothing] abc1234 ""
} -returnCodes error -match glob -result {missing report: */nothing/signoff/golockin_column/report.json}

test report-missing-section {a report without its spec check fails} -body {
    results::page [file join $cases results missing_section] abc1234 ""
} -returnCodes error -match glob -result {*missing_section/signoff/golockin_column/report.json has no section 'checks.spec'}

test report-missing-top {a report without its figures fails} -body {
    results::page [changed_build [list "\"figures\": \{\n  \"spec" "\"numbers\": \{\n  \"spec"]] abc1234 ""
} -returnCodes error -match glob -result {*report.json has no section 'figures'}

test report-missing-key {a report without a top-level key fails} -body {
    results::page [changed_build [list {"not_run": [],} ""]] abc1234 ""
} -returnCodes error -match glob -result {*report.json has no section 'not_run'}

test report-garbled {a cut report fails} -body {
    results::page [file join $cases results garbled] abc1234 ""
} -returnCodes error -match glob -result {*garbled/signoff/golockin_column/report.json is not a JSON report*}

test values-garbled {a line of values.csv that is no number fails} -body {
    set path [file join [temporaryDirectory] results_values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist\nmargin,tt iref=1e-08,59.6,deg,schematic\nmargin,tt iref=5e-08,n/a,deg,schematic"
    close $channel
    results::read_values $path
} -returnCodes error -match glob -result {*results_values.csv:3: cannot read 'margin,tt iref=5e-08,n/a,deg,schematic'}

test report-partial-refused {a run with checks left out needs --partial} -body {
    results::page [changed_build {{"not_run": []} {"not_run": ["lock"]}}] abc1234 ""
} -returnCodes error -result {the run of golockin_column left out lock: make results takes a whole run}

test report-partial {with --partial the page says what was run} -body {
    set page [results::page [changed_build {{"not_run": []} {"not_run": ["lock"]}}] abc1234 "Two short benches only."]
    list [string match "*This is a partial run, not a sign-off.\*\* Two short benches only.\nChecks not run: lock (golockin_column).*" $page]
} -result 1

test report-partial-whole {--partial on whole runs fails} -body {
    results::page $good abc1234 "Two short benches only."
} -returnCodes error -result {--partial given, but every run is whole}

test report-fault-missing {a fault of the configuration that was not tried fails} -body {
    results::page [changed_build {weak_mirror other_fault}] abc1234 ""
} -returnCodes error -match glob -result {*fault weak_mirror was not tried}

test inputs-changed {a file that the run read and that changed since fails} -body {
    results::check_inputs {path report.json report {inputs {configs/column.toml 0000}}}
} -returnCodes error -result {report.json: configs/column.toml has changed since the run}

test inputs-gone {a file that the run read and that is gone fails} -body {
    results::check_inputs {path report.json report {inputs {configs/gone.toml 0000}}}
} -returnCodes error -result {report.json: the run read configs/gone.toml, which is gone}

# TEXT
test rst-escapes {marks that reStructuredText would read are escaped} -body {
    results::rst {a*b |c| d_ e_f}
} -result {a\*b \|c\| d\_ e_f}

test commit-label {the commit is a short hash, marked when the tree has changes} -body {
    set results::root $project
    try { regexp {^[0-9a-f]{7,}(-dirty)?$} [results::commit] } finally { set results::root [file join $cases results] }
} -result 1

foreach name {results_build results_bad.toml results_list.toml results_values.csv} {
    file delete -force [file join [temporaryDirectory] $name]
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcl results: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
