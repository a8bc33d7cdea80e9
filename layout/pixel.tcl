# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pixel.tcl

source [file join [file dirname [info script]] common.tcl]

# HELPERS
# Vias onto a line of the global band, with pads drawn along the line. Each line's
# Metal3 runs only between its own taps and its Metal4 riser.
proc line_via2 {net x} {
    via via2 $x $::hline($net) {0.2 0.38} {0.38 0.2}
    lappend ::taps($net) $x
}
proc line_via3 {net x} {
    via via3 $x $::hline($net) {0.38 0.2} {0.2 0.38}
    lappend ::taps($net) $x
}

proc mirror_x {x} {
    return [snap [expr {$::pixel_width - $x}]]
}

# FLOORPLAN
# Every block is drawn in pixel coordinates. The capacitors fill the MIM level: the four
# integration capacitors in a 2 x 2 block with a cross-shaped channel for their top-plate
# vias, and below them a strip with the gain stage's array between two pairs of sampling
# capacitors. Devices sit under the capacitors.
set edge 0.3                    ;# Metal5 plates from the cell edge
set channel 2.6                 ;# between plates that bring a top plate down
set ci_size 31.62
set ci_plate [expr {$ci_size + 1.2}]
set cs_size 8.16
set cs_plate [expr {$cs_size + 1.2}]
set unit_size 3.1
set unit_pitch 4.9
set array_plate [expr {4 * $unit_pitch + $unit_size + 1.2}]
set strip_gap 3.7               ;# array to the integration capacitors

set pixel_width [snap [expr {2 * $edge + 2 * $ci_plate + $channel}]]
set ci_bottom [snap [expr {$edge + $array_plate + $strip_gap}]]
set ci_top [snap [expr {$ci_bottom + $ci_plate + $channel}]]
set pixel_height [snap [expr {$ci_top + $ci_plate + $edge}]]
set cross_x [snap [expr {$pixel_width / 2.0}]]
set cross_y [snap [expr {$ci_bottom + $ci_plate + $channel / 2.0}]]
set array_x $cross_x
set array_y [snap [expr {$edge + $array_plate / 2.0}]]
set cs_left [snap [expr {$array_x - $array_plate / 2.0 - $channel - $cs_plate}]]
set cs_upper_y [snap [expr {$array_y + 0.3 + $cs_plate / 2.0}]]
set cs_lower_y [snap [expr {$array_y - 0.3 - $cs_plate / 2.0}]]

# Top plate exit: TopMetal1 tab over the plate edge, TopVia1 on a Metal5 island 0.4 um
# from the plate, and a via stack down to Metal2
set exit_offset 0.71
proc top_plate_exit {x y direction} {
    set tab [expr {0.21 + 0.42}]
    switch $direction {
        e { rect m6 [expr {$x - 2.0}] [expr {$y - 0.82}] [expr {$x + $tab}] [expr {$y + 0.82}] }
        w { rect m6 [expr {$x - $tab}] [expr {$y - 0.82}] [expr {$x + 2.0}] [expr {$y + 0.82}] }
        n { rect m6 [expr {$x - 0.82}] [expr {$y - 2.0}] [expr {$x + 0.82}] [expr {$y + $tab}] }
        s { rect m6 [expr {$x - 0.82}] [expr {$y - $tab}] [expr {$x + 0.82}] [expr {$y + 2.0}] }
    }
    via via5 $x $y
    stack $x $y 2 5
}

# Global lines: each shared net has a Metal4 line from bottom to top, which joins the
# pixels of the column by abutment, and a Metal3 line that reaches its taps. Only vdd
# and vss cross the cell, so columns placed side by side share the supplies alone.
# trk k and shr k+2 pulse together (apart from a frame's first and last share), so
# they are neighbours and the sidewall between them is never charged.
# The pairs and the column reset, which pulse through the integrate, take the right
# edge 2 um apart. The other switched lines run at the minimum pitch between the right
# buckets' via stacks, with the bucket selects a track apart, and vss on the tracks
# above the bucket risers of buckets 3 and 4 (x 51.1 and 56.1).
set global_nets {trk1 shr3 trk2 shr4 trk3 shr1 trk4 shr2 col rst bsel1 bsel2 bsel3 bsel4 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss}
set line_pitch 0.46
set pair_gap 1.97
set x [expr {$pixel_width - 0.5}]
foreach {first second} {trk1 shr3 trk2 shr4 trk3 shr1 trk4 shr2} {
    set vline($first) [snap $x]
    set vline($second) [snap [expr {$x - $line_pitch}]]
    set x [expr {$x - $line_pitch - $pair_gap}]
}
set vline(col_rst) [snap $x]
set shield_x {}
foreach net {bsel1 {} bsel2 vss vdd shield shield} index {0 1 2 3 4 5 6} {
    set x [snap [expr {48.86 + $index * $line_pitch}]]
    if {$net eq "shield"} {
        lappend shield_x $x
    } elseif {$net ne ""} {
        set vline($net) $x
    }
}
set vline(rst) 52.95
foreach net {bsel3 {} bsel4 {} shield shield col} index {0 1 2 3 4 5 6} {
    set x [snap [expr {53.88 + $index * $line_pitch}]]
    if {$net eq "shield"} {
        lappend shield_x $x
    } elseif {$net ne ""} {
        set vline($net) $x
    }
}

# The bias lines rise at the left edge, left of every phase line's tap, so that none
# crosses the phase lines at the foot of the cell. vref_pr and vbp_pr rise through the
# photoreceptor's gate taps, vcm and vbn_ota reach theirs on Metal3, and each has vss
# on both sides (vdd on the right of vcm below the band).
array set vline {vref_pr 1.9 vcm 3.975 vbn_ota 6.8 vbp_pr 8.53}
lappend shield_x 1.3 3.3 5.4 7.6 9.115

# The lines of buckets 1 and 2 cross under the gain stage on every other track, the
# share lines lowest, and the lines of buckets 3 and 4 fill the tracks between them on
# the right, each beside the line that pulses with it.
foreach net {shr1 trk3 shr2 trk4 trk1 shr3 trk2 shr4} index {0 1 2 3 4 5 6 7} {
    set hline($net) [snap [expr {0.6 + $index * $line_pitch}]]
}

# Tap band: rst lowest, since it is tapped from below at both ends, vss between a bias
# line and any other, and a free track above col_rst. vbn_ota and col share a track at
# the two ends of the cell.
# Each vss line ends past the bias lines beside it (x), to keep it off rst beyond them.
set band_shields {}
foreach nets {rst 37.5 {vbn_ota col} 46.0 vcm 46.0 bsel1 bsel2 bsel3 bsel4 col_rst {} vdd vss} index {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    set y [snap [expr {28.6 + $index * $line_pitch}]]
    foreach net $nets {
        if {[string is double $net]} {
            lappend band_shields $y $net
        } else {
            set hline($net) $y
        }
    }
}

# DEMODULATOR
# Buckets 1 and 2 on the left, 3 and 4 mirrored on the right, so the two buckets that I
# or Q subtracts are mirror images and see the same edges two quadrants apart. Each
# bucket's switches sit under its sampling capacitor, next to the capacitor's top plate
# drop.
set switch_w 0.3
set switch_l 0.13
set vamp_y 23.5
array set reach_x {1 38.65 2 40.05 3 0 4 0}
set bucket_y(1) 40.0
set bucket_y(3) 40.6
set bucket_y(2) 41.2
set bucket_y(4) 41.8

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
    lassign [dict get $track G] x y
    set gate_x(trk$bucket) $x
    vwire m2 $x $y $hline(trk$bucket)
    lassign [dict get $share G] x y
    set gate_x(shr$bucket) $x
    vwire m2 $x $y $hline(shr$bucket)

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
foreach x [list [expr {$cs_left + 2.0}] [mirror_x [expr {$cs_left + 2.0 + $bridge}]]] {
    rect m5 $x [expr {$cs_lower_y}] [expr {$x + $bridge}] [expr {$ci_bottom + 1.0}]
}

# PORTS
port_label vamp m3 $cross_x $vamp_y
foreach bucket {1 2 3 4} {
    port_label trk$bucket m2 $gate_x(trk$bucket) $hline(trk$bucket)
}
foreach bucket {1 2 3 4} {
    port_label shr$bucket m2 $gate_x(shr$bucket) $hline(shr$bucket)
}
foreach bucket {1 2 3 4} {
    port_label b$bucket m3 $bucket_x($bucket) $bucket_y($bucket)
}
port_label vss m5 [expr {$edge + 1.5}] [expr {$ci_top + 0.5}]
write_top demodulator

# OTA
# Input pair as A B B A around the centre of the tail, mirror as A B B A above it, tail
# of 13 fingers in one row below. Pair and mirror devices are split in two halves of w/2
# each.
set pair_w 3.0
set pair_l 1.0
set mirror_w 4.0
set mirror_l 1.0
set tail_finger_w 0.5
set tail_l 2.0
set tail_fingers 13

set ota_vss_y 4.5
set ota_tail_y 6.6
set ota_vinn_y 9.6
set ota_inp_y 10.2
set ota_mir_y 10.9
set ota_out_y 12.9
set ota_vdd_y 13.5

new_cell ota

# tail
device m5 sg13_lv_nmos 18.8 4.9 w $tail_finger_w l $tail_l nf $tail_fingers conn_gates 1 viagate 0 topc 1 botc 0
lassign [term m5 D0] first_x y
for {set region 0} {$region <= $tail_fingers} {incr region} {
    set x [snap [expr {$first_x + 2.38 * $region}]]
    if {$region % 2} {
        vwire m2 $x $y $ota_vss_y
        via via2 $x $ota_vss_y {0.2 0.38}
        lappend tail_sources $x
    } else {
        vwire m2 $x $y $ota_tail_y
        via via2 $x $ota_tail_y {0.2 0.38}
        lappend tail_drains $x
    }
}
hwire m3 $ota_vss_y [lindex $tail_sources 0] [lindex $tail_sources end]
hwire m3 $ota_tail_y [lindex $tail_drains 0] [lindex $tail_drains end]
foreach index {0 3 6} {
    set x [lindex $tail_sources $index]
    ptap $x [expr {$ota_vss_y - 0.8}]
    vwire m1 $x [expr {$ota_vss_y - 0.8}] $ota_vss_y 0.3
    via via1 $x $ota_vss_y {0.3 0.3} {0.2 0.38}
}
lassign [term m5 G] x y
set tail_gate [list 36.5 $y]
via via1 {*}$tail_gate {0.3 0.3} {0.2 0.8}

# input pair
set half_w [expr {$pair_w / 2.0}]
foreach name {m1a m2a m2b m1b} x {22.0 24.2 26.4 28.6} {
    device $name sg13_lv_nmos $x 6.9 w $half_w l $pair_l nf 1 topc 1 botc 0
    lassign [term $name S] sx sy
    via via2 $sx $sy {0.2 0.38}
    vwire m3 $sx $sy $ota_tail_y
    lassign [term $name D] dx dy
    lassign [term $name G] gx gy
    if {[string match m1* $name]} {
        via via2 $dx $dy {0.2 0.38}
        via via3 $dx $dy
        vwire m4 $dx $dy $ota_mir_y
        lappend mir_x $dx
        vwire m2 $gx $gy $ota_inp_y
        lappend inp_x $gx
    } else {
        via via2 $dx $dy {0.2 0.38}
        vwire m3 $dx $dy $ota_out_y
        lappend out_x $dx
        vwire m2 $gx $gy $ota_vinn_y
        lappend vinn_x $gx
    }
}
hwire m2 $ota_inp_y [lindex $inp_x 0] [lindex $inp_x end]
hwire m2 $ota_vinn_y [lindex $vinn_x 0] [lindex $vinn_x end]
stack 25.6 $ota_vinn_y 2 4
hwire m4 $ota_vinn_y 25.6 28.0

# mirror as A B B A in one row above the pair, gates contacted below on the mir line.
# XM3's drains join their gates, XM4's meet the out line, and the sources rise to their
# degeneration lines, which climb on Metal4 to the resistors under the right integration
# capacitors.
set mirror_y 11.3
set deg_mir_y 15.0
set deg_out_y 15.6
set half_w [expr {$mirror_w / 2.0}]
foreach name {m3a m4a m4b m3b} x {21.6 24.1 26.6 29.1} {
    device $name sg13_lv_pmos $x $mirror_y w $half_w l $mirror_l nf 1 topc 0 botc 1
    lassign [term $name G] gx gy
    vwire m2 $gx $gy $ota_mir_y
    stack $gx $ota_mir_y 2 4
    lappend mir_x $gx
    lassign [term $name D] dx dy
    lassign [term $name S] sx sy
    if {[string match m3* $name]} {
        rect m2 [expr {$dx - 0.19}] [expr {$gy - 0.145}] $gx $dy
        vwire m2 $sx $sy $deg_mir_y
        via via2 $sx $deg_mir_y
        lappend deg_mir_x $sx
    } else {
        via via2 $dx $ota_out_y
        lappend out_x $dx
        vwire m2 $sx $sy $deg_out_y
        via via2 $sx $deg_out_y
        lappend deg_out_x $sx
    }
}
hwire m4 $ota_mir_y [lindex [lsort -real $mir_x] 0] [lindex [lsort -real $mir_x] end]
hwire m3 $ota_out_y [lindex $out_x 0] 29.6
hwire m3 $deg_mir_y [lindex $deg_mir_x 0] [lindex $deg_mir_x end]
hwire m3 $deg_out_y [lindex $deg_out_x 0] [lindex $deg_out_x end]
set deg_mir_pin [list [lindex $deg_mir_x 0] $deg_mir_y]
set deg_out_pin [list [lindex $deg_out_x 0] $deg_out_y]
foreach pin [list $deg_mir_pin $deg_out_pin] {
    via via3 {*}$pin
}

# DEGENERATION RESISTORS
# XR3 and XR4 as a cross-quad of five-bar groups under the right integration capacitors,
# XR3 lower left and upper right. Each chain starts at a lower head on its
# source line and ends at an upper head on vdd. The two chains cross between the rows,
# XR3 on Metal2 and XR4 on Metal3.
set deg_bar_w 0.5
set deg_bar_l 22.0
set deg_bars 5
set deg_x(left) 48.8
set deg_x(right) 54.2
set deg_y(lower) 48.6
set deg_y(upper) 72.6
set deg_join_y 72.03
set deg_vdd_x $vline(vdd)
foreach name {r3a r4a r4b r3b} column {left right left right} row {lower lower upper upper} {
    device $name rhigh $deg_x($column) $deg_y($row) w $deg_bar_w l $deg_bar_l nx $deg_bars bar 0 guard 0
    for {set bar 0} {$bar < $deg_bars} {incr bar} {
        set head_top($name,$bar) [term $name R1_$bar]
        set head_bottom($name,$bar) [term $name R2_$bar]
        foreach head [list $head_top($name,$bar) $head_bottom($name,$bar)] {
            lassign $head x y
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
        }
    }
    for {set bar 0} {$bar < $deg_bars - 1} {incr bar} {
        set next [expr {$bar + 1}]
        if {$bar % 2} {
            lassign $head_bottom($name,$bar) x1 y
            lassign $head_bottom($name,$next) x2
        } else {
            lassign $head_top($name,$bar) x1 y
            lassign $head_top($name,$next) x2
        }
        rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
    }
}
set last [expr {$deg_bars - 1}]

# lower row to upper row
lassign $head_top(r3a,$last) x1 y1
lassign $head_bottom(r3b,0) x2 y2
vwire m2 $x1 $y1 $deg_join_y
hwire m2 $deg_join_y $x1 $x2
vwire m2 $x2 $deg_join_y $y2
lassign $head_top(r4a,$last) x1 y1
lassign $head_bottom(r4b,0) x2 y2
via via2 $x1 $y1
via via2 $x2 $y2
vwire m3 $x1 $y1 $deg_join_y
hwire m3 $deg_join_y $x1 $x2
vwire m3 $x2 $deg_join_y $y2

# upper ends on vdd
lassign $head_top(r3b,$last) x1 vdd_y
lassign $head_top(r4b,$last) x2
via via2 $x1 $vdd_y
via via2 $x2 $vdd_y
hwire m3 $vdd_y $deg_vdd_x [expr {max($x1, $x2)}]
set deg_vdd_pin [list $deg_vdd_x $vdd_y]

# lower ends down to the mirror's source lines: Metal3 to the right edge of the group,
# Metal4 down, Metal3 across under the lower capacitors and Metal4 down to the mirror
proc deg_return {head turn_y drop_x run_y pin} {
    lassign $head x y
    if {$turn_y != $y} {
        vwire m2 $x $y $turn_y
    }
    via via2 $x $turn_y
    hwire m3 $turn_y $x $drop_x
    via via3 $drop_x $turn_y
    vwire m4 $drop_x $turn_y $run_y
    via via3 $drop_x $run_y
    lassign $pin pin_x pin_y
    hwire m3 $run_y $pin_x $drop_x
    via via3 $pin_x $run_y
    vwire m4 $pin_x $pin_y $run_y
}
deg_return $head_bottom(r3a,0) 48.0 58.0 35.5 $deg_mir_pin
deg_return $head_bottom(r4a,0) [lindex $head_bottom(r4a,0) 1] 57.4 36.1 $deg_out_pin

# well and its tie
rect nwell 21.3 11.2 32.0 14.3
rect nwell 21.3 11.2 36.6 12.8
ntap 36.0 12.0
vwire m1 36.0 12.0 $ota_vdd_y 0.3
stack 36.0 $ota_vdd_y 1 3

port_label inp m2 [lindex $inp_x 0] $ota_inp_y
port_label inn m4 28.0 $ota_vinn_y
port_label out m3 [lindex $out_x end] $ota_out_y
port_label vbn_ota m2 {*}$tail_gate
port_label vdd m3 36.0 $ota_vdd_y
port_label vss m3 [lindex $tail_sources 0] $ota_vss_y
write_top ota

# GAIN STAGE
# C1 and C2 as a 3 x 3 array of units with C2 in the centre, inside a ring of dummy
# units. The eight C1 bottom plates share one Metal5 plate (vin) around the C2 plate
# (vout). The top plates (vsum) are joined in TopMetal1 along each column and across the
# middle row, and drop through TopVia1 on either side of C2 to the OTA and the switches.
set unit_w $unit_size
set pseudo_w 0.5
set pseudo_l 2.0
set reset_w 0.3
set reset_l 0.13
set dummy_switch_w 0.15
set inverter_n_w 0.15
set inverter_p_w 0.3
set drop_y [snap [expr {$edge + $array_plate + $strip_gap / 2.0}]]

# The inner columns are 5.36 um apart, so a Metal5 island for TopVia1 fits between C2 and
# its row neighbours. The dummy columns sit 4.55 um out to keep the array within the
# strip, which leaves 1.85 um between their TopMetal1 and that of the C1 units.
array set column_offset {-2 -9.91 -1 -5.36 0 0 1 5.36 2 9.91}
array set row_offset {-2 -9.8 -1 -4.9 0 0 1 4.9 2 9.8}
set vin_x [snap [expr {$array_x + $column_offset(-1)}]]
set vout_x $array_x

new_cell gain_stage
getcell ota child 0 0 parent 0 0

# unit array
for {set column -2} {$column <= 2} {incr column} {
    for {set row -2} {$row <= 2} {incr row} {
        set x [snap [expr {$array_x + $column_offset($column)}]]
        set y [snap [expr {$array_y + $row_offset($row)}]]
        set unit_x($column,$row) $x
        set unit_y($column,$row) $y
        if {abs($column) == 2 || abs($row) == 2} {
            set name dummy_${column}_$row
        } elseif {$column == 0 && $row == 0} {
            set name c2
        } else {
            set name c1_${column}_$row
        }
        device $name cap_cmim [expr {$x - $unit_w / 2.0 - 0.6}] [expr {$y - $unit_w / 2.0 - 0.6}] w $unit_w l $unit_w
    }
}
set unit_half [expr {$unit_w / 2.0 + 0.6}]

# The lower row of dummies lies over the column lines and stays on vss as their shield.
# The other eleven share the vin plate, so the top plates of the C1 units face vin on
# every side but the lower one.
set outer_x [expr {$column_offset(2) + $unit_half}]
set outer_y [expr {$row_offset(2) + $unit_half}]
set lower_top [expr {$row_offset(-2) + $unit_half}]

# lower dummy row on vss
rect m5 [expr {$array_x - $outer_x}] [expr {$array_y - $outer_y}] [expr {$array_x + $outer_x}] [expr {$array_y + $lower_top}]

# vin plate around C2, 1.06 um from it in x and 0.6 um in y
set vin_bottom [expr {$row_offset(-1) - $unit_half}]
set c2_gap_x [expr {$column_offset(1) - $unit_half}]
set c2_gap_y [expr {$unit_half + 0.6}]
rect m5 [expr {$array_x - $outer_x}] [expr {$array_y + $vin_bottom}] [expr {$array_x + $outer_x}] [expr {$array_y - $c2_gap_y}]
rect m5 [expr {$array_x - $outer_x}] [expr {$array_y + $c2_gap_y}] [expr {$array_x + $outer_x}] [expr {$array_y + $outer_y}]
rect m5 [expr {$array_x - $outer_x}] [expr {$array_y + $vin_bottom}] [expr {$array_x - $c2_gap_x}] [expr {$array_y + $outer_y}]
rect m5 [expr {$array_x + $c2_gap_x}] [expr {$array_y + $vin_bottom}] [expr {$array_x + $outer_x}] [expr {$array_y + $outer_y}]

proc top_link {layer link} {
    lassign $link c1 r1 c2 r2
    set x1 $::unit_x($c1,$r1)
    set y1 $::unit_y($c1,$r1)
    set x2 $::unit_x($c2,$r2)
    set y2 $::unit_y($c2,$r2)
    rect $layer [expr {min($x1, $x2) - 0.82}] [expr {min($y1, $y2) - 0.82}] [expr {max($x1, $x2) + 0.82}] [expr {max($y1, $y2) + 0.82}]
}

# dummy top plates joined in TopMetal1 and tied to their bottom plates
set ring [list]
foreach column {-2 -1 0 1} { lappend ring [list $column -2 [expr {$column + 1}] -2] [list $column 2 [expr {$column + 1}] 2] }
foreach row {-1 0 1} { lappend ring [list -2 $row -2 [expr {$row + 1}]] [list 2 $row 2 [expr {$row + 1}]] }
foreach link $ring {
    top_link m6 $link
}
via via5 [expr {($unit_x(-2,-2) + $unit_x(-1,-2)) / 2.0}] $unit_y(-2,-2)
via via5 $unit_x(-2,1) [expr {($unit_y(-2,1) + $unit_y(-2,2)) / 2.0}]

# TOP-PLATE LINKS
foreach link {{-1 -1 -1 0} {-1 0 -1 1} {0 -1 0 0} {0 0 0 1} {1 -1 1 0} {1 0 1 1} {-1 0 0 0} {0 0 1 0}} {
    top_link m6 $link
}

# vsum drops beside C2: TopVia1 on a Metal5 island, Metal3 to the OTA on the left,
# Metal4 to the switches on the right
set vsum_left_x [snap [expr {$array_x - $column_offset(1) / 2.0}]]
set vsum_right_x [snap [expr {$array_x + $column_offset(1) / 2.0}]]
foreach x [list $vsum_left_x $vsum_right_x] {
    via via5 $x $array_y
    via via4 $x $array_y
}
via via3 $vsum_left_x $array_y
vwire m3 $vsum_left_x $array_y $ota_vinn_y

# vin from the plate and vout from C2 down to Metal4
stack $vin_x $unit_y(-1,1) 4 5
vwire m4 $vin_x $unit_y(-1,1) $drop_y
via via3 $vin_x $drop_y
stack $vout_x $ota_out_y 3 5
vwire m4 $vout_x $ota_out_y $vamp_y
via via3 $vout_x $vamp_y

# ring to the tail's ground line
stack [expr {$array_x + 3.0}] $ota_vss_y 3 5

# reset switch, its dummy and the local inverter, gates contacted above
set switch_y 8.0
device m8 sg13_lv_nmos 37.5 $switch_y w $reset_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m9 sg13_lv_nmos 39.0 $switch_y w $dummy_switch_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m10 sg13_lv_nmos 40.5 $switch_y w $inverter_n_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m11 sg13_lv_pmos 43.2 $switch_y w $inverter_p_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
foreach name {m8 m9 m10 m11} {
    set pins($name) [small_terms $name n]
}
proc pin_end {name terminal} {
    lassign [dict get $::pins($name) $terminal] x y
    return [list $x [snap [expr {$y - 0.52}]]]
}
proc gate_end {name} {
    lassign [dict get $::pins($name) G] x y
    return [list $x [snap [expr {$y + 0.52}]]]
}

# vsum side up to Metal4
lassign [pin_end m8 S] x1 low_y
lassign [pin_end m9 S] x2
foreach terminal {{m8 S} {m9 D} {m9 S}} {
    lassign [pin_end {*}$terminal] x
    via via2 $x $low_y {0.2 0.38} {0.2 0.38}
}
hwire m3 $low_y $x1 $x2
set vsum_switch_x [snap [expr {($x1 + $x2) / 2.0}]]
via via3 $vsum_switch_x $low_y

# vout side to the OTA output
lassign [pin_end m8 D] x
via via2 $x $low_y {0.2 0.38} {0.2 0.38}
vwire m3 $x $low_y $ota_out_y
hwire m3 $ota_out_y 29.3 $x

# inverter output and dummy gate
lassign [pin_end m10 D] x1
lassign [pin_end m11 D] x2
via via2 $x1 $low_y {0.2 0.38} {0.2 0.38}
via via2 $x2 $low_y {0.2 0.38} {0.2 0.38}
hwire m3 $low_y $x1 $x2
lassign [gate_end m9] x y
set rst_n_y [expr {$y + 0.1}]
vwire m2 $x $y $rst_n_y
via via2 $x $rst_n_y
hwire m3 $rst_n_y $x 41.3
vwire m3 41.3 $rst_n_y $low_y

# reset line
set rst_y 10.3
foreach name {m8 m10 m11} {
    lassign [gate_end $name] x y
    vwire m2 $x $y $rst_y
    lappend rst_x $x
}
hwire m2 $rst_y [lindex $rst_x 0] [lindex $rst_x end]

# inverter supplies
lassign [pin_end m10 S] x
vwire m2 $x $low_y $ota_vss_y
via via2 $x $ota_vss_y {0.2 0.38}
lassign [pin_end m11 S] x
via via2 $x $low_y {0.2 0.38} {0.2 0.38}
vwire m3 $x $low_y $ota_vdd_y
hwire m3 $ota_vdd_y 36.0 $x
rect nwell 42.6 6.6 45.6 9.6
ntap $x 7.1
vwire m1 $x 7.1 [expr {$low_y + 0.5}] 0.26

# pseudo-resistor in its own well on mid
set pseudo_y 15.5
device m6 sg13_lv_pmos 36.8 $pseudo_y w $pseudo_w l $pseudo_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m7 sg13_lv_pmos 40.4 $pseudo_y w $pseudo_w l $pseudo_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
foreach name {m6 m7} {
    set pins($name) [small_terms $name n]
}
lassign [pin_end m6 S] x1 mid_y
via via2 $x1 $mid_y {0.2 0.38}
hwire m3 $mid_y $x1 40.2 0.38
lassign [gate_end m6] x1 gate_y
hwire m2 $gate_y $x1 44.6
vwire m2 40.2 $gate_y $mid_y
via via2 40.2 $mid_y
lassign [pin_end m7 S] x2
hwire m2 $mid_y $x2 44.6
vwire m2 44.6 $mid_y $gate_y
rect nwell 36.5 15.0 46.2 17.6
ntap 45.5 16.3
hwire m1 16.3 45.5 44.6 0.3
via via1 44.6 16.3
lassign [pin_end m6 D] x
via via2 $x $mid_y {0.2 0.38}
via via3 $x $mid_y
vwire m4 $x $mid_y $ota_out_y
via via3 $x $ota_out_y
rect m3 [expr {$x - 0.19}] [expr {$ota_out_y - 0.19}] 37.75 [expr {$ota_out_y + 0.1}]
lassign [pin_end m7 D] x
stack $x $mid_y 2 4

# vsum on Metal4 from the right drop to the switches and the pseudo-resistor
vwire m4 $vsum_switch_x $low_y $array_y
hwire m4 $array_y $vsum_right_x $x
vwire m4 $x $array_y $mid_y

# COMMON-MODE SAMPLE
# The switch sits left of the OTA between the two left sampling capacitors, the hold
# capacitor in the upper left corner of the strip. vplus runs on Metal2 up to a Metal3 line
# under the strip's top edge, and on Metal3 and Metal2 to the OTA's + input.
set sample_w 0.15
set sample_l 0.13
set hold_size 8.16
set hold_plate [expr {$hold_size + 1.2}]
set hold_exit [list 6.2 [snap [expr {$edge + $array_plate + $exit_offset}]] n]
set vplus_y [lindex $hold_exit 1]
set vplus_branch_y 12.5
set vplus_drop_x 21.0

device m12 sg13_lv_nmos 18.4 11.6 w $sample_w l $sample_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set pins(m12) [small_terms m12 s]
device c3 cap_cmim $edge [snap [expr {$edge + $array_plate - $hold_plate}]] w $hold_size l $hold_size
top_plate_exit {*}$hold_exit

lassign [dict get $pins(m12) S] x y
vwire m2 $x $y $vplus_y
via via2 $x $vplus_y
hwire m3 $vplus_y [lindex $hold_exit 0] $x
via via2 $x $vplus_branch_y
hwire m3 $vplus_branch_y $x $vplus_drop_x
via via2 $vplus_drop_x $vplus_branch_y
vwire m2 $vplus_drop_x $vplus_branch_y $ota_inp_y
hwire m2 $ota_inp_y $vplus_drop_x [lindex $inp_x 0]

lassign [dict get $pins(m12) G] x y
set sample_gate [list $x [snap [expr {$y - 0.5}]]]
vwire m2 $x $y [lindex $sample_gate 1]
stack {*}$sample_gate 2 4
set sample_tap [list $x [snap [expr {[lindex $sample_gate 1] - 1.2}]]]
ptap {*}$sample_tap
stack {*}$sample_tap 1 5

# PORTS
port_label vin m3 $vin_x $drop_y
port_label vout m4 $vout_x $vamp_y
port_label vsum m6 $array_x $array_y
rect m4 27.6 [expr {$ota_vinn_y - 0.1}] 28.0 [expr {$ota_vinn_y + 0.1}]
port_label vinn m4 27.8 $ota_vinn_y
lassign [dict get $pins(m12) D] x y
port_label vcm m2 $x $y
port_label rst m2 [lindex $rst_x 0] $rst_y
lassign $tail_gate x y
rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
port_label vbn_ota m2 $x [expr {$y + 0.2}]
port_label vdd m3 40.0 $ota_vdd_y
port_label vss m5 [expr {$array_x - $outer_x + 0.5}] $unit_y(-2,-2)
write_top gain_stage

# FOLLOWER
# One row of nMOS under the lower right integration capacitor: the four bucket selects,
# the bus reset and the access switch. Gates go down to the column lines, buckets drop
# on Metal4 to their lines from the demodulator.
set select_w 0.15
set select_l 0.13
set follower_w 4.0
set follower_l 0.5
set pixel_select_w 0.5
set pixel_select_l 0.13
set row_y 43.0

new_cell follower
set names {mb1 mb2 mb3 mb4 mc ma}
foreach name $names x {38.5 39.9 41.3 42.7 44.1 45.5} {
    device $name sg13_lv_nmos $x $row_y w $select_w l $select_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    set pins($name) [small_terms $name s]
}
proc pad_top {name terminal} {
    lassign [dict get $::pins($name) $terminal] x y
    return [list $x [snap [expr {$y + 0.5}]]]
}
set gate_line(mb1) bsel1
set gate_line(mb2) bsel2
set gate_line(mb3) bsel3
set gate_line(mb4) bsel4
set gate_line(mc) col_rst
foreach name $names {
    lassign [dict get $pins($name) G] x y
    if {$name eq "ma"} {
        vwire m2 $x $y 38.5
        set sel_pin [list $x 38.5]
    } else {
        vwire m2 $x $y $hline($gate_line($name))
        line_via2 $gate_line($name) $x
        set gate_pin($name) [list $x $hline($gate_line($name))]
    }
}

# buckets down to their lines
foreach bucket {1 2 3 4} {
    lassign [dict get $pins(mb$bucket) D] x y
    via via2 $x $y {0.2 0.38} {0.38 0.38}
    via via3 $x $y {0.38 0.38} {0.2 0.38}
    vwire m4 $x $y $bucket_y($bucket)
    via via3 $x $bucket_y($bucket)
    set bucket_pin($bucket) [list $x $bucket_y($bucket)]
}

# bus with its reset switch, and the gate node
foreach terminal {{mb1 S} {mb3 S} {mb2 S} {mb4 S} {mc D} {ma D}} {
    lassign [pad_top {*}$terminal] x bus_y
    via via2 $x $bus_y {0.2 0.38} {0.2 0.38}
}
hwire m3 $bus_y [lindex [pad_top mb1 S] 0] $x
lassign [pad_top ma S] x
via via2 $x $bus_y {0.2 0.38} {0.2 0.38}
hwire m3 $bus_y $x 47.5

# bus reset level from vcm
lassign [dict get $pins(mc) S] x y
via via2 $x $y {0.2 0.38} {0.38 0.38}
via via3 $x $y {0.38 0.38} {0.2 0.38}
vwire m4 $x $y $hline(vcm)
line_via3 vcm $x
set vcm_pin [list $x $hline(vcm)]

# substrate tie
ptap 45.2 41.9
via via1 45.2 41.9
vwire m2 45.2 41.9 $hline(vss)
line_via2 vss 45.2

# source follower in its own well on its source
device mf sg13_lv_pmos 48.0 42.6 w $follower_w l $follower_l nf 1 topc 1 botc 0
lassign [term mf G] x y
vwire m3 47.5 $bus_y $y
hwire m3 $y 47.5 $x
via via2 $x $y {0.2 0.2}
rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.45}]
lassign [term mf S] x y
vwire m2 $x $y $hline(vss)
line_via2 vss $x
hwire m3 $hline(vss) 45.2 $x
set vss_pin [list $x $hline(vss)]
select cell mf
lassign [box values] well_left well_bottom well_right well_top
rect nwell 46.8 [expr {$well_bottom - 0.31}] [expr {$well_right + 0.31}] [expr {$well_top + 0.31}]
lassign [term mf D] source_x y
set source_y 44.6
via via2 $source_x $source_y {0.2 0.38}
ntap 47.4 45.6
hwire m1 45.6 47.4 $source_x 0.3

# pixel select
device ms sg13_lv_pmos 52.5 $row_y w $pixel_select_w l $pixel_select_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set pins(ms) [small_terms ms s]
lassign [pad_top ms D] x
via via2 $x $source_y {0.2 0.38} {0.2 0.38}
vwire m2 $x $source_y [lindex [pad_top ms D] 1]
hwire m3 $source_y $source_x $x
lassign [dict get $pins(ms) G] x y
vwire m2 $x $y 38.5
set sel_n_pin [list $x 38.5]
lassign [dict get $pins(ms) S] x y
via via2 $x $y {0.2 0.38} {0.38 0.38}
via via3 $x $y {0.38 0.38} {0.2 0.38}
vwire m4 $x $y $hline(col)
line_via3 col $x
set col_pin [list $x $hline(col)]
rect nwell 52.0 42.5 55.4 44.8
ntap 54.6 43.4
via via1 54.6 43.4
vwire m2 54.6 43.4 $hline(vdd)
line_via2 vdd 54.6
set vdd_pin [list 54.6 $hline(vdd)]

# PORTS
foreach bucket {1 2 3 4} {
    port_label b$bucket m3 {*}$bucket_pin($bucket)
}
foreach bucket {1 2 3 4} {
    port_label bsel$bucket m3 {*}$gate_pin(mb$bucket)
}
port_label sel m2 {*}$sel_pin
port_label sel_n m2 {*}$sel_n_pin
port_label col_rst m3 {*}$gate_pin(mc)
port_label vcm m3 {*}$vcm_pin
port_label col m3 {*}$col_pin
port_label vdd m3 {*}$vdd_pin
port_label vss m3 {*}$vss_pin
write_top follower

# PHOTORECEPTOR
# The load resistor is 40 straight rppd bars in series, joined in Metal1 (Metal3 between
# the two groups), under the left integration capacitors and beside the follower. The
# transistors sit in the strip left of the sampling capacitors.
set feedback_w 0.8
set feedback_l 0.2
set amplifier_w 6.0
set amplifier_l 0.4
set follower_load_w 10.0
set follower_load_l 0.5
set source_w 2.7
set source_l 4.0
set load_w 0.5
set load_l 1400.0
set bar_count(left) 30
set bar_count(right) 10
set bar_l [snap [expr {$load_l / ($bar_count(left) + $bar_count(right))}]]
set bar_y 50.5
set pr_vin_y $drop_y

new_cell photoreceptor

# load resistor
device rl_left rppd 1.0 $bar_y w $load_w l $bar_l nx $bar_count(left) bar 0 guard 0
device rl_right rppd 38.6 $bar_y w $load_w l $bar_l nx $bar_count(right) bar 0 guard 0
set bar 0
foreach side {left right} {
    for {set index 0} {$index < $bar_count($side)} {incr index} {
        set top($bar) [term rl_$side R1_$index]
        set bottom($bar) [term rl_$side R2_$index]
        incr bar
    }
}
set bars $bar
for {set bar 0} {$bar < $bars} {incr bar} {
    foreach head [list $top($bar) $bottom($bar)] {
        lassign $head x y
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    }
}
for {set bar 0} {$bar < $bars - 1} {incr bar} {
    set next [expr {$bar + 1}]
    if {$bar % 2} {
        lassign $bottom($bar) x1 y
        lassign $bottom($next) x2
    } else {
        lassign $top($bar) x1 y
        lassign $top($next) x2
    }
    if {$bar == $bar_count(left) - 1} {
        stack $x1 $y 2 3
        stack $x2 $y 2 3
        hwire m3 $y $x1 $x2
    } else {
        rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
    }
}

# transistors
device mt sg13_lv_pmos 1.0 4.6 w $follower_load_w l $follower_load_l nf 1 topc 1 botc 0
device mi sg13_lv_pmos 5.3 4.6 w $source_w l $source_l nf 1 topc 1 botc 0
select cell mi
rotate 90
device mamp sg13_lv_nmos 1.0 16.6 w $amplifier_w l $amplifier_l nf 1 topc 1 botc 0
device mfb sg13_lv_nmos 4.5 16.6 w $feedback_w l $feedback_l nf 1 topc 1 botc 0

# t: follower load source, current source drain, resistor foot
set t_x 9.7
lassign [term mt S] x1 y
lassign [term mi D] x2 t_y
via via2 $x1 $t_y {0.2 0.38}
via via2 $x2 $t_y
hwire m3 $t_y $x1 $t_x
via via3 $t_x $t_y
lassign $bottom([expr {$bars - 1}]) x y
stack $x $y 2 3
set t_line_y 49.8
vwire m3 $x $y $t_line_y
hwire m3 $t_line_y $t_x $x
via via3 $t_x $t_line_y
vwire m4 $t_x $t_y $t_line_y
ntap $x1 4.1
vwire m1 $x1 4.1 5.0 0.3

# vpr: amplifier drain, resistor head, feedback gate. It climbs on Metal2 by the cell
# edge, which leaves Metal4 there to the bias lines.
lassign [term mamp D] x y
set vpr_x [snap [expr {$x - 0.2}]]
set drain_y $y
lassign $bottom(0) x y
vwire m2 $vpr_x $drain_y $y
rect m2 [expr {$vpr_x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
via via2 $vpr_x $pr_vin_y
hwire m3 $pr_vin_y $vpr_x 10.0
lassign [term mfb G] x y
vwire m2 $x $y 25.6
set fb_pin [list $x 25.6]

# pd: feedback source, amplifier gate
lassign [term mfb S] x1 y1
lassign [term mamp G] x2 y2
via via2 $x1 [expr {$y1 - 0.15}] {0.2 0.7} {0.2 0.38}
set y1 [expr {$y1 - 0.15}]
vwire m3 $x1 $y1 $y2
via via2 $x2 $y2 {0.2 0.2}
rect m2 [expr {$x2 - 0.15}] [expr {$y2 - 0.1}] [expr {$x2 + 0.15}] [expr {$y2 + 0.45}]
hwire m3 $y2 $x2 $x1
set pd_pin [list $x1 $y2]

# supplies and bias gates to the global lines
lassign [term mfb D] x y
set y [expr {$y - 0.15}]
via via2 $x $y {0.2 0.7}
via via3 $x $y
vwire m4 $x $y $hline(vdd)
line_via3 vdd $x
set vdd_pin [list $x $hline(vdd)]
lassign [term mamp S] x y
ptap 3.3 18.0
hwire m1 18.0 $x 3.3 0.3
stack 3.3 18.0 1 4
lassign [term mt D] x y
via via2 $x 14.5 {0.2 0.38}
hwire m3 14.5 $x 3.3
via via3 3.3 14.5
vwire m4 3.3 14.5 $hline(vss)
line_via3 vss 3.3
set vss_pin [list 3.3 $hline(vss)]
lassign [term mt G] x y
via via2 $x $y {0.2 0.2}
rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.45}]
via via3 $x $y
hwire m4 $y $x $vline(vref_pr)
set vref_pin [list $x $y]
lassign [term mi G] x y
via via2 $x $y {0.2 0.2}
via via3 $x $y
hwire m4 $y $x $vline(vbp_pr)
set vbp_pin [list $x $y]
lassign [term mi S] x y
via via2 $x $y {0.2 0.2}
hwire m3 $y $x 4.65
lassign $vdd_pin vdd_x
via via3 $vdd_x $y
vwire m4 $vdd_x $y 17.0
set vdd_foot_y $y
ntap $x 4.1
vwire m1 $x 4.1 $y 0.3

# PORTS
port_label pd m3 {*}$pd_pin
port_label vpr m3 10.0 $pr_vin_y
port_label fb m2 {*}$fb_pin
port_label vbp_pr m3 {*}$vbp_pin
port_label vref_pr m3 {*}$vref_pin
port_label vdd m3 {*}$vdd_pin
port_label vss m3 {*}$vss_pin
write_top photoreceptor

# PIXEL
new_cell pixel
foreach block {demodulator gain_stage follower photoreceptor} {
    getcell $block child 0 0 parent 0 0
}

# ground shield above the demodulator's column lines, between them and the lower sampling
# nodes, which run 4 um above and would see the top line alone
rect m3 8.0 4.31 [mirror_x 8.0] 4.69

# ground shields between the inner share gate lines and the gain stage: bucket 1's
# faces the held + input of the OTA, bucket 3's the local inverter and vpr
rect m2 17.95 4.31 18.15 17.43
via via2 18.05 4.5
rect m2 [mirror_x 18.15] 4.31 [mirror_x 17.95] 17.43
via via2 [mirror_x 18.05] 4.5

# bottom plates and the lower dummy row to ground
set bridge_y [snap [expr {$array_y + $row_offset(-2) + 1.05}]]
foreach x [list 19.5 [mirror_x 22.8]] {
    rect m5 $x [expr {$bridge_y - 0.5}] [expr {$x + 3.3}] [expr {$bridge_y + 0.5}]
}
via via4 3.3 $hline(vss)
via via4 $vline(vss) 45.0 {0.2 0.38}

# column lines of the demodulator
foreach bucket {1 2 3 4} {
    line_via2 trk$bucket $gate_x(trk$bucket)
    line_via2 shr$bucket $gate_x(shr$bucket)
}

# gain stage: inverting input on the left vsum drop, bias and supplies
via via3 28.0 $ota_vinn_y
hwire m3 $ota_vinn_y 28.0 $vsum_left_x
lassign $tail_gate x y
stack $x [expr {$y + 0.1}] 2 4
vwire m4 $x [expr {$y + 0.1}] $hline(vbn_ota)
line_via3 vbn_ota $x

set x 42.4
stack $x $rst_y 2 4
vwire m4 $x $rst_y $hline(rst)
line_via3 rst $x
hwire m3 $ota_vdd_y 44.0 45.6
via via3 45.6 $ota_vdd_y
vwire m4 45.6 $ota_vdd_y $hline(vdd)
line_via3 vdd 45.6

# mirror degeneration on vdd
via via3 {*}$deg_vdd_pin {0.38 0.2} {0.2 0.38}

# common-mode sample: switch on vcm and rst, hold plate on the sampling capacitor's plate.
# vcm climbs on Metal4 above the switch, away from bucket 1's riser and the held + input
# on Metal2.
lassign [dict get $pins(m12) D] x y
set vcm_turn_y 16.0
vwire m2 $x $y $vcm_turn_y
via via2 $x $vcm_turn_y {0.2 0.38}
via via3 $x $vcm_turn_y
vwire m4 $x $vcm_turn_y $hline(vcm)
line_via3 vcm $x
# rst climbs left of bucket 1's sampling node, which it would otherwise cross; the kick of
# its falling edge onto that node alone is a residual in Q
lassign $sample_gate x y
set rst_jog_y 13.8
set rst_climb_x 14.6
vwire m4 $x $y $rst_jog_y
hwire m4 $rst_jog_y $rst_climb_x $x
vwire m4 $rst_climb_x $rst_jog_y $hline(rst)
line_via3 rst $rst_climb_x
rect m5 [expr {$edge + $hold_plate - 0.5}] 15.5 [expr {$cs_left + 0.5}] 16.5

# photoreceptor output on the array input, feedback gate on vpr
hwire m3 $pr_vin_y 10.0 $vin_x
lassign $fb_pin x y
vwire m2 $x $y $pr_vin_y
via via2 $x $pr_vin_y

# vss fill around the bias risers, kept off the photoreceptor's own Metal4 and off pd.
# The bias lines lose the capacitance that their neighbours gave them, and the fill
# gives it back to vss. It is drawn before the risers, which its openings would erase.
# Its openings leave 0.245 um, since a Metal4 wider than 0.195 um needs 0.24 um.
set fill_left 1.1
set fill_right 9.4
set fill_gap 0.345
rect m4 $fill_left 0 $fill_right $pixel_height
foreach net {vref_pr vcm vbn_ota vbp_pr} {
    rect m4 [expr {$vline($net) - $fill_gap}] 0 [expr {$vline($net) + $fill_gap}] $pixel_height erase
}
set pad_gap [expr {$fill_gap + 0.09}]
foreach pin [list $vref_pin $vbp_pin [lrange $hold_exit 0 1]] {
    lassign $pin x y
    rect m4 [expr {$x - $pad_gap}] [expr {$y - $pad_gap}] [expr {$x + $pad_gap}] [expr {$y + $pad_gap}] erase
}
lassign $vdd_pin x y
rect m4 [expr {$x - $pad_gap}] [expr {$vdd_foot_y - $pad_gap}] [expr {$x + $pad_gap}] [expr {$y + $pad_gap}] erase
rect m4 [expr {$t_x - $pad_gap}] [expr {$t_y - $pad_gap}] $fill_right [expr {$t_line_y + $pad_gap}] erase
rect m4 $fill_left 17.6 5.3 23.7 erase

# Metal3 under the fill above the tap band, off t's line to the resistor
set plate_bottom [snap [expr {$hline(vss) + 0.6}]]
rect m3 $fill_left $plate_bottom $fill_right $pixel_height
rect m3 [expr {$t_x - 0.45}] [expr {$t_line_y - 0.45}] $fill_right [expr {$t_line_y + 0.45}] erase
foreach y {40.0 60.0 80.0} {
    foreach x {1.3 3.3 5.4} {
        via via3 $x $y
    }
}

# vref_pr and vbp_pr widened over the plate towards the next vss riser
foreach {net left right} {vref_pr 0 0.5 vbp_pr 0.48 0} {
    set x1 [expr {$vline($net) - 0.1 - $left}]
    set x2 [expr {$vline($net) + 0.1 + $right}]
    rect m4 [expr {$x1 - $fill_gap + 0.1}] [expr {$plate_bottom - $fill_gap}] [expr {$x2 + $fill_gap - 0.1}] $pixel_height erase
    rect m4 $x1 $plate_bottom $x2 $pixel_height
}

# global lines
foreach net $global_nets {
    rect m4 [expr {$vline($net) - 0.1}] 0 [expr {$vline($net) + 0.1}] $pixel_height
    if {![info exists hline($net)]} {
        continue
    }
    if {$net in {vdd vss}} {
        set x1 0
        set x2 $pixel_width
    } else {
        set ends [concat $taps($net) [list $vline($net)]]
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.19}]
    }
    rect m3 $x1 [expr {$hline($net) - 0.1}] $x2 [expr {$hline($net) + 0.1}]
    via via3 $vline($net) $hline($net) {0.38 0.2} {0.2 0.38}
}

# vss shields: risers beside the bias lines and over the right bucket risers, and
# Metal3 lines between the bias lines and the switched lines of the tap band
foreach x $shield_x {
    rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pixel_height
    via via3 $x $hline(vss) {0.38 0.2} {0.2 0.38}
}
foreach {y end} $band_shields {
    rect m3 0 [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    foreach x $shield_x {
        if {$x < $end - 0.3} {
            via via3 $x $y {0.38 0.2} {0.2 0.38}
        }
    }
}

# ground shield between the gate of Mi (vbp_pr) and the gate of bucket 2's track
# switch, from poly to Metal3, on the shield line above the demodulator's column lines
set x 9.35
rect m3 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 9.0
rect m2 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 9.0
rect m2 [expr {$x - 0.19}] 4.31 [expr {$x + 0.19}] 5.19
via via2 $x 4.5
via via1 $x 5.0
rect m1 [expr {$x - 0.1}] 5.0 [expr {$x + 0.1}] 9.15
rect m1 [expr {$x - 0.15}] 8.85 [expr {$x + 0.15}] 9.15
rect poly [expr {$x - 0.1}] 5.0 [expr {$x + 0.1}] 9.3
rect poly [expr {$x - 0.15}] 8.85 [expr {$x + 0.15}] 9.15
rect pc [expr {$x - 0.08}] 8.92 [expr {$x + 0.08}] 9.08

# PORTS
foreach net {pd sel sel_n} pin [list $pd_pin $sel_pin $sel_n_pin] layer {m3 m2 m2} {
    lassign $pin x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
port_label pd m3 {*}$pd_pin
foreach net {col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4} {
    port_label $net m4 $vline($net) 0.2
}
port_label sel m2 {*}$sel_pin
port_label sel_n m2 {*}$sel_n_pin
foreach net {col_rst vcm vref_pr vbp_pr vbn_ota vdd vss} {
    port_label $net m4 $vline($net) 0.2
}
box values 0 0 ${pixel_width}um ${pixel_height}um
property FIXED_BBOX [box values]
write_top pixel
if {![info exists keep_open]} {
    quit -noprompt
}
