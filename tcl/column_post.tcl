#!/usr/bin/env tclsh
# Figures of the column bench from its run log: pixels 0 to 3 carry the modulation
# at 0, 45, 90 and 135 degrees, pixels 4 to 7 none. Readings v are of the judged
# (second) frame, f of the first frame after the held reset.

source [file join [file dirname [info script]] lockin.tcl]

set depth_pct [expr {$argc > 0 ? double([lindex $argv 0]) : 1.0}]
set log [file join $env(SIGNOFF_DIR) run.log]

set names {i_vdd i_logic first_i_vdd first_i_logic supply_v logic_v}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    foreach prefix {v f w} {
        lappend names {*}[lmap bucket {1 2 3 4} {format "%s%d_%d" $prefix $pixel $bucket}]
    }
}
set record [lockin::read_log $log $names]

# Amplitudes and phases of the modulated pixels, largest unmodulated amplitude
proc frame_figures {record prefix depth_pct} {
    set amplitudes {}
    set phases {}
    set residuals {}
    for {set pixel 0} {$pixel < 8} {incr pixel} {
        set readings [lmap bucket {1 2 3 4} {dict get $record [format "%s%d_%d" $prefix $pixel $bucket]}]
        set vector [lmap volts [lockin::iq $readings] {expr {$volts * 1e3}}]
        if {$pixel < 4} {
            lappend amplitudes [expr {[lockin::amplitude $vector] / $depth_pct}]
            lappend phases [lockin::phase_deg $vector]
        } else {
            lappend residuals [lockin::amplitude $vector]
        }
    }
    list $amplitudes $phases [tcl::mathfunc::max {*}$residuals]
}

# Prints a frame's figures, each name after the prefix; the judged frame prints the rows'
proc print_frame {record readings current prefix depth_pct} {
    lassign [frame_figures $record $readings $depth_pct] amplitudes phases unmodulated
    set mean [expr {[::tcl::mathop::+ {*}$amplitudes] / 4.0}]
    set supplies [list [list [dict get $record ${current}i_vdd] [dict get $record supply_v]] \
                       [list [dict get $record ${current}i_logic] [dict get $record logic_v]]]
    puts [format "%samp_mv_per_pct = %.6g" $prefix [tcl::mathfunc::min {*}$amplitudes]]
    puts [format "%sphase_error_deg = %.6g" $prefix [lockin::phase_error $phases 45.0]]
    puts [format "%sphase_var_pct = %.6g" $prefix [lockin::variation_pct $amplitudes]]
    puts [format "%sunmodulated_amp_mv = %.6g" $prefix $unmodulated]
    puts [format "%sunmodulated_residual_pct = %.6g" $prefix [expr {100.0 * $unmodulated / ($mean * $depth_pct)}]]
    puts [format "%spower_uw_per_pixel = %.6g" $prefix [lockin::power_uw $supplies 8]]
    return [list $amplitudes $phases]
}

# JUDGED FRAME
lassign [print_frame $record v "" "" $depth_pct] amplitudes phases
for {set pixel 0} {$pixel < 4} {incr pixel} {
    puts [format "pixel%d_amp_mv = %.6g" $pixel [lindex $amplitudes $pixel]]
    puts [format "pixel%d_phase_deg = %.6g" $pixel [lindex $phases $pixel]]
}

# FIRST FRAME
print_frame $record f first_ first_ $depth_pct

# READ SETTLING
set settling {}
for {set pixel 0} {$pixel < 8} {incr pixel} {
    foreach bucket {1 2 3 4} {
        lappend settling [expr {1e6 * abs([dict get $record v${pixel}_$bucket] - [dict get $record w${pixel}_$bucket])}]
    }
}
puts [format "read_settling_uv = %.6g" [tcl::mathfunc::max {*}$settling]]
