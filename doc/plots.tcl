#!/usr/bin/env tclsh
# Usage: tclsh doc/plots.tcl [BUILD] [OUTPUT]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl results.tcl]
set build [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build]}]]
set output [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc]}]]
set spec [file join $build signoff golockin_column spec]
set corners {tt ss_cold ff_hot}
set plots [file join $build plots]
file delete -force $plots
file mkdir $plots

proc read_figures {path} {
    if {![file exists $path]} { error "missing input: $path" }
    set channel [open $path]
    set figures [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} { error "$path has no figure $name" }
    return [dict get $figures $name]
}

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@ stderr] w]
    puts $channel $script
    close $channel
}

# A gnuplot string, printed as written
proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\" noenhanced"
}

set terminal "set terminal pngcairo size 560,380 font 'Sans,10'"

# INPUTS
# Everything is read before the first plot is drawn, and the plots replace the old ones
# together at the end, so doc/ never holds plots of two runs.
set run [results::read_run [file join $build signoff golockin_column]]
results::check_inputs $run
set commit [results::commit]
set label "signoff run of golockin_column at $commit"

set amplitudes [dict create]
foreach corner $corners {
    set log [file join $spec column ${corner}_iref_5e-08 post.log]
    set figures [read_figures $log]
    foreach pixel {0 1 2 3} {
        dict lappend amplitudes $corner [figure $figures pixel${pixel}_amp_mv $log]
    }
}

set run_noise {}
foreach record [dict get $run values] {
    if {[dict get $record row] eq "noise" && [dict get $record where] eq "tt iref=5e-08"} {
        set run_noise [dict get $record value]
    }
}
if {$run_noise eq ""} { error "[dict get $run path]: the noise row has no value at tt iref=5e-08" }

foreach name {iref iref_transistors depth depth_transistors} {
    if {![file exists [file join $build sweeps $name.dat]]} { error "missing input: $build/sweeps/$name.dat (make sweeps)" }
}

# AMPLITUDE AGAINST MODULATION PHASE
set data [file join $plots phase.dat]
set channel [open $data w]
foreach phase {0 45 90 135} index {0 1 2 3} {
    set row [list $phase]
    foreach corner $corners {
        lappend row [lindex [dict get $amplitudes $corner] $index]
    }
    puts $channel [join $row " "]
}
close $channel
set title "Column bench, pixels 0 to 3, 50 nA, [dict get $results::netlists column]\n$label"
gnuplot "$terminal
set output '[file join $plots amplitude_phase.png]'
set xlabel 'modulation phase (deg)'
set ylabel 'amplitude per 1% (mV)'
set xtics 0,45,135
set yrange \[0:*\]
set key bottom right
set title [quoted $title]
plot '$data' using 1:2 with linespoints title 'tt', '' using 1:3 with linespoints title 'ss\\_cold', '' using 1:4 with linespoints title 'ff\\_hot', 1.5 with lines dashtype 2 title 'limit'"

# AMPLITUDE AGAINST REFERENCE CURRENT AND DEPTH
set model [file join $build sweeps iref.dat]
set points [file join $build sweeps iref_transistors.dat]
set title "Amplitude per 1% from make sweeps, no signoff run\nlines: model, points: Magic's extraction (model bench)"
gnuplot "$terminal
set output '[file join $plots amplitude_iref.png]'
set xlabel 'reference current (nA)'
set ylabel 'amplitude per 1% (mV)'
set logscale x
set yrange \[0:*\]
set key bottom right
set title [quoted $title]
plot '$model' using 1:2 with lines lt 1 title 'tt', '' using 1:3 with lines lt 2 title 'ss\\_cold', '' using 1:4 with lines lt 3 title 'ff\\_hot', \
     '$points' using 1:2 with points lt 1 pt 7 notitle, '' using 1:3 with points lt 2 pt 7 notitle, '' using 1:4 with points lt 3 pt 7 notitle, \
     1.5 with lines dashtype 2 lc rgb 'black' title 'limit'"

set model [file join $build sweeps depth.dat]
set points [file join $build sweeps depth_transistors.dat]
set title "Amplitude against depth, tt, 50 nA, from make sweeps, no signoff run\nline: model, points: pixel bench ([dict get $results::netlists pixel])"
gnuplot "$terminal
set output '[file join $plots amplitude_depth.png]'
set xlabel 'modulation depth (%)'
set ylabel 'amplitude (mV)'
set logscale xy
set key top left
set title [quoted $title]
plot '$model' using 1:2 with lines title 'model', '$points' using 1:2 with points pointtype 7 title 'transistors'"

# NOISE BREAKDOWN AT 500 KHZ
# The extraction renumbers the pixel's devices, so the breakdown is a schematic run of
# the noise deck at tt, rerun with its per-device output. Its title gives the run's own
# figure on the extraction beside it.
cd $root
if {[catch {exec signoff sim signoff/golockin_column.toml noise --corner tt --schematic 2>@1} result]} {
    error "noise deck on the schematic failed: $result"
}
set sim [file join $root build signoff golockin_column.sim.noise spec noise tt_iref_5e-08]
if {![file exists [file join $sim run.sp]]} { error "missing input: $sim/run.sp" }
set work [file join $plots noise]
file copy $sim $work
set channel [open [file join $work run.sp]]
set deck [read $channel]
close $channel
if {![regsub {(\n\s*noise v\(xpixel0\.vamp\) Iph0 lin 1 500k 500k)\n} $deck "\\1 1\nprint all\n" deck]} {
    error "noise deck: no .noise line to extend"
}
set channel [open [file join $work run.sp] w]
puts -nonewline $channel $deck
close $channel
# Run by hand, ngspice needs the kit's init file for its compiled device models
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
set log [exec env PDK=ihp-sg13g2 sh -c "cd [list $work] && ngspice -b run.sp 2>&1"]
set figures [dict create]
foreach line [split $log "\n"] {
    if {[regexp {^\s*(onoise_\S+|in_fa_rthz|out_nv_rthz)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
        dict set figures $name $value
    }
}
set total [figure $figures in_fa_rthz "noise rerun"]
set scale [expr {$total / [figure $figures out_nv_rthz "noise rerun"] * 1e9}]
set devices {}
dict for {name value} $figures {
    if {![string match onoise_* $name] || [regexp {_(idid|igig|flicker|spectrum|total)$} $name]} continue
    if {[regexp {^onoise_(total|spectrum)$} $name]} continue
    lappend devices [list [string range $name 7 end] [expr {$value * $scale}]]
}
set devices [lrange [lsort -real -decreasing -index 1 $devices] 0 9]
set data [file join $plots noise.dat]
set channel [open $data w]
foreach device $devices {
    lassign $device name value
    regsub {^[a-z]\.xpixel0\.} $name {} name
    regsub {\.[a-z]?sg13\S*$|\.n?r[a-z0-9_]*$} $name {} name
    puts $channel [format "\"%s\" %.2f" [string map {_ \\_} $name] $value]
}
close $channel
set title [format "Noise at 500 kHz, tt, 50 nA, schematic: %.1f fA/rtHz in all\nrerun by make plots (signoff sim --schematic) at %s\nthe signoff run on Magic's extraction: %.1f fA/rtHz" \
    $total $commit $run_noise]
gnuplot "$terminal
set output '[file join $plots noise_breakdown.png]'
set style fill solid 0.6
set boxwidth 0.7
set ylabel 'fA/rtHz at the photodiode'
set xtics rotate by 45 right font 'Sans,8'
set yrange \[0:*\]
set bmargin 8
set title [quoted $title]
plot '$data' using 0:2:xtic(1) with boxes notitle"

# INTO PLACE
set written {}
foreach name {amplitude_phase amplitude_iref amplitude_depth noise_breakdown} {
    if {![file exists [file join $plots $name.png]]} { error "gnuplot wrote no $name.png" }
}
foreach name {amplitude_phase amplitude_iref amplitude_depth noise_breakdown} {
    file copy -force [file join $plots $name.png] [file join $output $name.png]
    lappend written [file join $output $name.png]
}
puts "wrote [join $written { }]"
