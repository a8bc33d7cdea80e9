# Usage: source after common.tcl, from the scripts of the pixel and its blocks.

if {[info exists pixel_width]} {
    return
}

# CAPACITOR FRAME
# Values here are in pixel coordinates. The capacitors fill the MIM level: the four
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
set cs_bridge_x [snap [expr {$cs_left + 2.0}]]   ;# Metal5 joining the two left sampling plates
set cs_bridge_w 1.0

# Lines that cross the strip between blocks: vamp, the buckets to the follower, and vpr
# from the photoreceptor to the array's input under the integration capacitors
set vamp_y 23.5
set bucket_y(1) 40.0
set bucket_y(3) 40.6
set bucket_y(2) 41.2
set bucket_y(4) 41.8
set drop_y [snap [expr {$edge + $array_plate + $strip_gap / 2.0}]]

proc mirror_x {x} {
    return [snap [expr {$::pixel_width - $x}]]
}

# COLUMN LINES
# Each shared net has a Metal4 line from bottom to top, which joins the pixels of the
# column by abutment, and a Metal3 line that reaches its taps. Only vdd and vss cross the
# cell, so columns placed side by side share the supplies alone.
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

# BLOCK ORIGINS
# The demodulator's integration capacitors make the pixel's outline, so its origin is the
# pixel's. The OTA is placed at the gain stage's origin.
array set origin {
    demodulator {0 0}
    gain_stage {18.8 4.5}
    ota {18.8 4.5}
    follower {38.5 43.0}
    photoreceptor {1.0 4.6}
}

proc origin_of {name} {
    if {[info exists ::origin($name)]} {
        return $::origin($name)
    }
    return {0 0}
}

# Pixel coordinates into those of the cell being drawn
proc local_x {x} {
    return [snap [expr {$x - [lindex [origin_of $::cell] 0]}]]
}
proc local_y {y} {
    return [snap [expr {$y - [lindex [origin_of $::cell] 1]}]]
}
proc line_y {net} {
    return [local_y $::hline($net)]
}
proc riser_x {net} {
    return [local_x $::vline($net)]
}

# A kept point of a placed cell, in the coordinates of the cell being drawn
proc point {name point_name} {
    lassign $::points($name,$point_name) x y
    lassign [origin_of $name] cell_x cell_y
    lassign [origin_of $::cell] here_x here_y
    return [list [snap [expr {$x + $cell_x - $here_x}]] [snap [expr {$y + $cell_y - $here_y}]]]
}

proc place {name} {
    lassign [origin_of $name] cell_x cell_y
    lassign [origin_of $::cell] here_x here_y
    set x [snap [expr {$cell_x - $here_x}]]
    set y [snap [expr {$cell_y - $here_y}]]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
    select clear
}

# Taps onto a line of the band, with pads drawn along the line. Each tap also draws a
# stub of the line towards its riser, which the pixel's Metal3 of that line covers, so
# that a block drawn alone meets Metal3's minimum area. The taps are kept in pixel
# coordinates, since each line's Metal3 runs only between its own taps and its riser.
proc line_via2 {net x} {
    via via2 $x [line_y $net] {0.2 0.38} {0.38 0.2}
    line_stub $net $x
}
proc line_via3 {net x} {
    via via3 $x [line_y $net] {0.38 0.2} {0.2 0.38}
    line_stub $net $x
}
proc line_stub {net x} {
    set toward [expr {[riser_x $net] > $x ? 1 : -1}]
    hwire m3 [line_y $net] $x [expr {$x + $toward * 0.57}]
    lappend ::taps($net) [expr {$x + [lindex [origin_of $::cell] 0]}]
}
