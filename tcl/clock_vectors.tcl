#!/usr/bin/env tclsh
# Usage: tclsh tcl/clock_vectors.tcl START PERIOD TSTOP OUT

namespace eval model {}

# Vectors of rst_n and the clock for a d_source in the clocked decks, one line per change.
# The clock starts low and its first rising edge comes 2 ns after 1 us, where an analog
# clock with 2 ns edges would cross the bridge threshold. rst_n rises 1 ns after start
# less half a period, ahead of that falling edge of the clock.
proc model::clock_vectors {start period tstop} {
    set clock_start 1e-6
    set periods [expr {($start - $clock_start) / $period}]
    if {$periods < 1 || abs($periods - round($periods)) > 1e-6} {
        error "start [format %.6g $start] s is not a whole number of periods after the clock starts"
    }
    set release [expr {$start - $period / 2 + 1e-9}]
    set lines [list "0 0s 0s"]
    set clock 0
    set reset 0
    for {set edge 0} {1} {incr edge} {
        set time [expr {$clock_start + 2e-9 + $edge * $period / 2}]
        if {!$reset && $release < $time} {
            set reset 1
            lappend lines [format "%.9g 1s %ds" $release $clock]
        }
        if {$time > $tstop} {
            break
        }
        set clock [expr {1 - $clock}]
        lappend lines [format "%.9g %ds %ds" $time $reset $clock]
    }
    join $lines \n
}


if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 4} {
        puts stderr "usage: tclsh tcl/clock_vectors.tcl START PERIOD TSTOP OUT"
        exit 2
    }
    lassign $argv start period tstop path
    set channel [open $path w]
    puts $channel [model::clock_vectors $start $period $tstop]
    close $channel
}
