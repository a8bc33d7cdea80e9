#!/usr/bin/env tclsh
# Figures of the pixel bench from its run log: frame u unmodulated, frame m modulated,
# both judged; frame z, the first after the held reset, printed beside them.

source [file join [file dirname [info script]] lockin.tcl]

set depth_pct [expr {$argc > 0 ? double([lindex $argv 0]) : 1.0}]
set log [file join $env(SIGNOFF_DIR) run.log]

set names {z_1 z_2 z_3 z_4 u_1 u_2 u_3 u_4 m_1 m_2 m_3 m_4}
set record [lockin::read_log $log $names]

proc frame_vector {record prefix} {
    lmap volts [lockin::iq [lmap bucket {1 2 3 4} {dict get $record ${prefix}_$bucket}]] {expr {$volts * 1e3}}
}
set first [frame_vector $record z]
set unmodulated [frame_vector $record u]
set modulated [frame_vector $record m]

puts [format "gain_mv_per_pct = %.6g" [lockin::gain $modulated $unmodulated $depth_pct]]
puts [format "amp_mv_per_pct = %.6g" [expr {[lockin::amplitude $modulated] / $depth_pct}]]
puts [format "residual_pct = %.6g" [lockin::residual_pct $modulated $unmodulated]]
puts [format "first_residual_pct = %.6g" [lockin::residual_pct $modulated $first]]
