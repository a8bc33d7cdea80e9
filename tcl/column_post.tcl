#!/usr/bin/env tclsh
# Figures of the column bench from its run log: pixels 0 to 3 carry the modulation
# at 0, 45, 90 and 135 degrees, pixels 4 to 7 none.

source [file join [file dirname [info script]] lockin.tcl]

set depth_pct [expr {$argc > 0 ? double([lindex $argv 0]) : 1.0}]
set log [file join $env(SIGNOFF_DIR) run.log]

set names {i_vdd i_logic supply_v logic_v}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    lappend names {*}[lockin::bucket_names $pixel]
}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    lappend names {*}[lmap bucket {1 2 3 4} {format "w%d_%d" $pixel $bucket}]
}
set record [lockin::read_log $log $names]

# MODULATED PIXELS
set amplitudes {}
set phases {}
for {set pixel 0} {$pixel < 4} {incr pixel} {
    set vector [lmap volts [lockin::iq [lockin::readings $record $pixel]] {expr {$volts * 1e3}}]
    lappend amplitudes [expr {[lockin::amplitude $vector] / $depth_pct}]
    lappend phases [lockin::phase_deg $vector]
    puts [format "pixel%d_amp_mv = %.6g" $pixel [lindex $amplitudes end]]
    puts [format "pixel%d_phase_deg = %.6g" $pixel [lindex $phases end]]
}

# UNMODULATED PIXELS
set residuals {}
for {set pixel 4} {$pixel < 8} {incr pixel} {
    set vector [lmap volts [lockin::iq [lockin::readings $record $pixel]] {expr {$volts * 1e3}}]
    lappend residuals [lockin::amplitude $vector]
}

set supplies [list [list [dict get $record i_vdd] [dict get $record supply_v]] \
                   [list [dict get $record i_logic] [dict get $record logic_v]]]

puts [format "amp_mv_per_pct = %.6g" [tcl::mathfunc::min {*}$amplitudes]]
puts [format "phase_error_deg = %.6g" [lockin::phase_error $phases 45.0]]
puts [format "phase_var_pct = %.6g" [lockin::variation_pct $amplitudes]]
puts [format "unmodulated_amp_mv = %.6g" [tcl::mathfunc::max {*}$residuals]]
puts [format "power_uw_per_pixel = %.6g" [lockin::power_uw $supplies 8]]

# READ SETTLING
set settling {}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    foreach bucket {1 2 3 4} {
        lappend settling [expr {1e6 * abs([dict get $record v${pixel}_$bucket] - [dict get $record w${pixel}_$bucket])}]
    }
}
puts [format "read_settling_uv = %.6g" [tcl::mathfunc::max {*}$settling]]
