#!/usr/bin/env tclsh
# Runs the sequencer's Icarus testbenches and prints their counts as sign-off figures.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build sequencer]}]
file mkdir $work

proc run_bench {root work top figure} {
    set image [file join $work $top.vvp]
    exec iverilog -g2012 -Wall -I [file join $root model] -s $top -o $image [file join $root rtl sequencer.sv] \
        [file join $root model pixel.sv] [file join $root model column.sv] [file join $root tests $top.sv] 2>@ stderr
    set log [exec vvp -n $image]
    puts $log
    if {![regexp -line "^$figure = (\\d+)\$" $log -> value]} {
        error "$top printed no line '$figure = N'"
    }
    return $value
}

set failures [run_bench $root $work sequencer_tb failures]
set unknown [run_bench $root $work sequencer_reset_tb unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
