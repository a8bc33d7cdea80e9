#!/usr/bin/env tclsh
# Figures of the pixel bench from its run log: frame u unmodulated, frame m modulated.

source [file join [file dirname [info script]] lockin.tcl]

set depth_pct [expr {$argc > 0 ? double([lindex $argv 0]) : 1.0}]
set log [file join $env(SIGNOFF_DIR) run.log]

set names {u_1 u_2 u_3 u_4 m_1 m_2 m_3 m_4}
set record [lockin::read_log $log $names]

set unmodulated [lmap volts [lockin::iq [lmap name {u_1 u_2 u_3 u_4} {dict get $record $name}]] {expr {$volts * 1e3}}]
set modulated [lmap volts [lockin::iq [lmap name {m_1 m_2 m_3 m_4} {dict get $record $name}]] {expr {$volts * 1e3}}]

puts [format "gain_mv_per_pct = %.6g" [lockin::gain $modulated $unmodulated $depth_pct]]
puts [format "amp_mv_per_pct = %.6g" [expr {[lockin::amplitude $modulated] / $depth_pct}]]
puts [format "residual_pct = %.6g" [lockin::residual_pct $modulated $unmodulated]]
