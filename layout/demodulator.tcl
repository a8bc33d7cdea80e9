# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/demodulator.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

# DEMODULATOR
# Buckets 1 and 2 on the left, 3 and 4 mirrored on the right, so the two buckets that I
# or Q subtracts are mirror images and see the same edges two quadrants apart. Each
# bucket's switches sit under its sampling capacitor, next to the capacitor's top plate
# drop.
set switch_w 0.3
set switch_l 0.13
array set reach_x {1 38.65 2 40.05 3 0 4 0}   ;# bucket lines 1 and 2 reach the follower's drops

new_cell demodulator

set ci_x(1) $edge
set ci_y(1) $ci_top
set ci_x(3) [snap [expr {$edge + $ci_plate + $channel}]]
set ci_y(3) $ci_top
set ci_x(2) $edge
set ci_y(2) $ci_bottom
set ci_x(4) $ci_x(3)
set ci_y(4) $ci_bottom

# Integration capacitors, drops in a pinwheel around the channel cross
foreach bucket {1 2 3 4} {
    device ci$bucket cap_cmim $ci_x($bucket) $ci_y($bucket) w $ci_size l $ci_size wmax 40 lmax 40
}
set ci_exit_step 2.0
set ci_exit(1) [list [snap [expr {$cross_x - $channel / 2.0 - $ci_exit_step}]] [snap [expr {$ci_top - $exit_offset}]] s]
set ci_exit(4) [list [snap [expr {$cross_x + $channel / 2.0 + $ci_exit_step}]] [snap [expr {$ci_top - $channel + $exit_offset}]] n]
set ci_exit(2) [list [snap [expr {$cross_x - $channel / 2.0 + $exit_offset}]] [snap [expr {$cross_y - $channel / 2.0 - $ci_exit_step}]] e]
set ci_exit(3) [list [snap [expr {$cross_x + $channel / 2.0 - $exit_offset}]] [snap [expr {$cross_y + $channel / 2.0 + $ci_exit_step}]] w]
foreach bucket {1 2 3 4} {
    top_plate_exit {*}$ci_exit($bucket)
}

# Sampling capacitors, drops toward the array
set cs_y(1) $cs_upper_y
set cs_y(2) $cs_lower_y
set cs_y(3) $cs_upper_y
set cs_y(4) $cs_lower_y
set cs_exit_x(left) [snap [expr {$cs_left + $cs_plate + $exit_offset}]]
set cs_exit_x(right) [mirror_x $cs_exit_x(left)]
foreach bucket {1 2} {
    device cs$bucket cap_cmim $cs_left [snap [expr {$cs_y($bucket) - $cs_plate / 2.0}]] w $cs_size l $cs_size
    top_plate_exit $cs_exit_x(left) $cs_y($bucket) e
}
foreach bucket {3 4} {
    device cs$bucket cap_cmim [snap [expr {$pixel_width - $cs_left - $cs_plate}]] [snap [expr {$cs_y($bucket) - $cs_plate / 2.0}]] w $cs_size l $cs_size
    top_plate_exit $cs_exit_x(right) $cs_y($bucket) w
}

# Switches: track switch outside, share switch inside, gates contacted below
set group_x(1) 15.0
set group_x(2) 10.0
set group_x(3) [mirror_x [expr {15.0 + 2.87}]]
set group_x(4) [mirror_x [expr {10.0 + 2.87}]]
foreach bucket {1 2 3 4} {
    set y [snap [expr {$cs_y($bucket) - 0.255}]]
    if {$bucket <= 2} {
        device mt$bucket sg13_lv_nmos $group_x($bucket) $y w $switch_w l $switch_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        device ms$bucket sg13_lv_nmos [expr {$group_x($bucket) + 2.0}] $y w $switch_w l $switch_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        set track [small_terms mt$bucket s]
        set share [small_terms ms$bucket s]
        set outer_vamp [dict get $track D]
        set inner_s [dict get $track S]
        set share_s [dict get $share D]
        set share_b [dict get $share S]
    } else {
        device ms$bucket sg13_lv_nmos $group_x($bucket) $y w $switch_w l $switch_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        device mt$bucket sg13_lv_nmos [expr {$group_x($bucket) + 2.0}] $y w $switch_w l $switch_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        set track [small_terms mt$bucket s]
        set share [small_terms ms$bucket s]
        set outer_vamp [dict get $track S]
        set inner_s [dict get $track D]
        set share_s [dict get $share S]
        set share_b [dict get $share D]
    }
    set cs_exit [expr {$bucket <= 2 ? $cs_exit_x(left) : $cs_exit_x(right)}]

    # sampling node on Metal3 to the capacitor drop
    lassign $inner_s x1 via_y
    lassign $share_s x2
    set ys [snap [expr {$via_y + 0.4}]]
    vwire m2 $x1 $via_y $ys
    vwire m2 $x2 $via_y $ys
    via via2 $x1 $ys {0.2 0.38}
    via via2 $x2 $ys {0.2 0.38}
    hwire m3 $ys $x1 $cs_exit
    vwire m3 $cs_exit $ys $cs_y($bucket)

    # amplifier output and bucket up on Metal2
    lassign $outer_vamp x
    set vamp_x($bucket) $x
    vwire m2 $x $via_y $vamp_y
    via via2 $x $vamp_y
    lassign $share_b x
    set bucket_x($bucket) $x
    vwire m2 $x $via_y $bucket_y($bucket)
    via via2 $x $bucket_y($bucket)
    lassign $ci_exit($bucket) exit_x exit_y
    hwire m3 $bucket_y($bucket) $x [expr {max($exit_x, $reach_x($bucket))}]
    via via2 $exit_x $bucket_y($bucket)
    vwire m2 $exit_x $bucket_y($bucket) $exit_y

    # gates down to their lines
    foreach line [list trk$bucket shr$bucket] gate [list [dict get $track G] [dict get $share G]] {
        lassign $gate x y
        set gate_x($line) $x
        vwire m2 $x $y [line_y $line]
        line_via2 $line $x
    }

    # substrate tie below the switches, up to the capacitor's bottom plate
    set tap_x [snap [expr {$group_x($bucket) + 1.435}]]
    set tap_y [snap [expr {$y - 1.0}]]
    ptap $tap_x $tap_y
    stack $tap_x $tap_y 1 5
}

# vamp across the strip
hwire m3 $vamp_y $vamp_x(2) $vamp_x(4)

# Bottom plates joined on Metal5
set bridge 1.0
rect m5 [expr {$edge + 1.0}] [expr {$ci_bottom + $ci_plate - 1.0}] [expr {$edge + 1.0 + $bridge}] [expr {$ci_top + 1.0}]
rect m5 [mirror_x [expr {$edge + 1.0}]] [expr {$ci_bottom + $ci_plate - 1.0}] [mirror_x [expr {$edge + 1.0 + $bridge}]] [expr {$ci_top + 1.0}]
rect m5 [expr {$edge + $ci_plate - 1.0}] [expr {$ci_bottom + 1.0}] [mirror_x [expr {$edge + $ci_plate - 1.0}]] [expr {$ci_bottom + 1.0 + $bridge}]
foreach x [list $cs_bridge_x [mirror_x [expr {$cs_bridge_x + $cs_bridge_w}]]] {
    rect m5 $x [expr {$cs_lower_y}] [expr {$x + $cs_bridge_w}] [expr {$ci_bottom + 1.0}]
}

# PORTS
port_label vamp m3 $cross_x $vamp_y
foreach bucket {1 2 3 4} {
    port_label trk$bucket m3 $gate_x(trk$bucket) [line_y trk$bucket]
}
foreach bucket {1 2 3 4} {
    port_label shr$bucket m3 $gate_x(shr$bucket) [line_y shr$bucket]
}
foreach bucket {1 2 3 4} {
    port_label b$bucket m3 $bucket_x($bucket) $bucket_y($bucket)
}
port_label vss m5 [expr {$edge + 1.5}] [expr {$ci_top + 0.5}]
finish_cell demodulator
