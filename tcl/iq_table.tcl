#!/usr/bin/env tclsh
# Prints the I/Q table of the eight pixels from a column-bench log.

source [file join [file dirname [info script]] lockin.tcl]

if {$argc != 1} {
    puts stderr "usage: iq_table.tcl RUN_LOG"
    exit 2
}
set log [lindex $argv 0]

set names {}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    lappend names {*}[lockin::bucket_names $pixel]
}
set record [lockin::read_log $log $names]

puts [format "%-6s %-12s %10s %10s %10s %10s" pixel modulation I_mV Q_mV A_mV phase_deg]
for {set pixel 0} {$pixel < 8} {incr pixel} {
    set vector [lmap volts [lockin::iq [lockin::readings $record $pixel]] {expr {$volts * 1e3}}]
    lassign $vector i q
    set modulation [expr {$pixel < 4 ? "1% [expr {45 * $pixel}] deg" : "none"}]
    set phase [expr {[lockin::amplitude $vector] > 0.0 ? [format %10.1f [lockin::phase_deg $vector]] : "-"}]
    puts [format "%-6d %-12s %10.4f %10.4f %10.4f %10s" $pixel $modulation $i $q [lockin::amplitude $vector] $phase]
}
