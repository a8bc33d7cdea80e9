#!/usr/bin/env tclsh
# Usage: tclsh tcl/sweeps.tcl [CONFIG]
# Records too long for CI, with the model and a few transistor points beside it, into
# build/sweeps: the amplitude per 1% against the reference current at each corner (model
# bench at 10, 50 and 200 nA, model and extracted pixel), and the amplitude against
# modulation depth at tt and 50 nA (the model from 0.1 to 10%, the pixel bench at three
# depths). A run that fails stops the script with no record written.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl lockin.tcl]
set config [expr {$argc > 0 ? [lindex $argv 0] : "signoff/golockin_column.toml"}]
set out [file join $root build sweeps]
file mkdir $out
cd $root

proc signoff_sim {args} {
    if {[catch {exec signoff sim {*}$args 2>@1} result]} {
        error "signoff sim $args failed: $result"
    }
    puts $result
}

proc figures {path names} {
    lockin::read_log $path $names
}

# AMPLITUDE AGAINST REFERENCE CURRENT
set irefs {1e-08 5e-08 2e-07}
set model_rows [dict create]
set transistor_rows [dict create]
foreach corner {tt ss_cold ff_hot} {
    signoff_sim $config model --corner $corner --at iref=[join $irefs ,]
    foreach iref $irefs {
        set log [file join build signoff golockin_column.sim.model spec model ${corner}_iref_$iref command.log]
        set record [figures $log {model_mv_per_pct transistor_mv_per_pct}]
        dict lappend model_rows $iref [dict get $record model_mv_per_pct]
        dict lappend transistor_rows $iref [dict get $record transistor_mv_per_pct]
    }
    if {$corner eq "tt"} {
        set compile [file join build signoff golockin_column.sim.model spec model tt_iref_5e-08 model.cmd]
        file copy -force $compile [file join $out model_tt.cmd]
    }
}
foreach {name rows} [list iref.dat $model_rows iref_transistors.dat $transistor_rows] {
    set channel [open [file join $out $name] w]
    puts $channel "# iref (nA), amplitude per 1% (mV) at tt, ss_cold, ff_hot; written by tcl/sweeps.tcl"
    foreach iref $irefs {
        puts $channel [join [concat [expr {$iref * 1e9}] [dict get $rows $iref]] " "]
    }
    close $channel
}

# AMPLITUDE AGAINST DEPTH, MODEL
# The tt model as the model bench built it at 50 nA, rerun at each depth
set channel [open [file join $out model_tt.cmd]]
set compile [string trim [read $channel]]
close $channel
set work [file join $out depth]
file mkdir $work
set channel [open [file join $out depth.dat] w]
puts $channel "# depth (%), amplitude (mV), model at tt and 50 nA; written by tcl/sweeps.tcl"
foreach depth {0.001 0.002 0.005 0.01 0.02 0.05 0.1} {
    if {![regsub {DEPTH=\S+} $compile "DEPTH=$depth" command]} { error "the model's compile line has no DEPTH" }
    regsub {\-o model.vvp} $command "-o [file join $work model.vvp]" command
    if {[catch {exec {*}$command 2>@1} problem]} { error "iverilog failed at depth $depth: $problem" }
    exec vvp -n [file join $work model.vvp] > [file join $work model_$depth.log]
    set names {}
    foreach prefix {u m} { foreach bucket {1 2 3 4} { lappend names ${prefix}0_$bucket } }
    set record [figures [file join $work model_$depth.log] $names]
    set unmodulated [lockin::iq [lmap bucket {1 2 3 4} {dict get $record u0_$bucket}]]
    set modulated [lockin::iq [lmap bucket {1 2 3 4} {dict get $record m0_$bucket}]]
    puts $channel "[expr {$depth * 100}] [expr {1e3 * [lockin::gain $modulated $unmodulated 1.0]}]"
}
close $channel

# AMPLITUDE AGAINST DEPTH, TRANSISTORS
# The pixel bench's rows hold at 1%, so at another depth signoff sim reports them missed
# and exits non-zero. Its verdict is printed and set aside, and the figure is read from the
# run's own log, which the run folder, emptied first, holds only if the run gave it.
set channel [open [file join $out depth_transistors.dat] w]
puts $channel "# depth (%), amplitude (mV), pixel bench at tt and 50 nA (reduced extraction, seven neighbours' couplings); written by tcl/sweeps.tcl"
foreach depth {0.002 0.01 0.05} {
    # The pixel bench's rows run it at 10, 50 and 200 nA; the 50 nA run is kept
    set directory [file join build signoff golockin_column.sim.pixel spec pixel tt_depth_${depth}_iref_5e-08]
    file delete -force $directory
    if {[catch {exec signoff sim $config pixel --corner tt --samples 0 --at depth=$depth 2>@1} result]} {
        puts "sweeps: signoff sim at depth $depth judged rows made for 1%:"
    }
    puts $result
    set record [figures [file join $directory post.log] {gain_mv_per_pct}]
    puts $channel "[expr {$depth * 100}] [dict get $record gain_mv_per_pct]"
}
close $channel
puts "sweeps: wrote [glob -directory $out *.dat]"
