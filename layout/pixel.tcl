# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pixel.tcl

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
drc off
crashbackups stop

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Cut box, lower and upper pad of each via. Magic draws the cut inside the box, and the
# pads meet the enclosure and minimum area rules of both metals.
array set via_table {
    via1 {m1 m2 0.2 0.3 0.38}
    via2 {m2 m3 0.2 0.38 0.38}
    via3 {m3 m4 0.2 0.38 0.38}
    via4 {m4 m5 0.2 0.38 0.38}
    via5 {m5 m6 0.62 0.62 1.64}
    via6 {m6 m7 1.9 1.9 2.0}
}

proc via {cut x y {lower_size {}} {upper_size {}}} {
    lassign $::via_table($cut) lower upper size lower_pad upper_pad
    if {$lower_size eq {}} { set lower_size [list $lower_pad $lower_pad] }
    if {$upper_size eq {}} { set upper_size [list $upper_pad $upper_pad] }
    foreach layer [list $lower $upper] extent [list $lower_size $upper_size] {
        lassign $extent width height
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal `from` up to metal `to` (6 is TopMetal1, 7 is TopMetal2)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc device {name generator x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
}

proc term {instance label} {
    pushbox
    findlabel $instance/$label
    lassign [box values] x y
    popbox
    return [list [snap $x] [snap $y]]
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Substrate tie: one contact on p+ active under Metal1
proc ptap {x y} {
    rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Terminals of a minimum device drawn without vias: its contacts are pulled away from the
# gate contact on Metal1 and taken to Metal2 there, since the generator's own vias on a
# 0.15 um device break the Metal1, Metal2 and Via1 spacing rules. Returns where the
# Metal2 of D, S and G starts.
proc small_terms {instance gate_side} {
    set sign [expr {$gate_side eq "s" ? 1 : -1}]
    set result {}
    foreach name {D S G} {
        lassign [term $instance $name] x y
        set away [expr {$name eq "G" ? -$sign : $sign}]
        set end [expr {$y + $away * 0.45}]
        rect m1 [expr {$x - 0.13}] [expr {$y - $away * 0.08}] [expr {$x + 0.13}] $end
        set via_y [snap [expr {$y + $away * 0.3}]]
        via via1 $x $via_y {0.26 0.3} {0.2 0.3}
        dict set result $name [list $x $via_y]
    }
    return $result
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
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
set strip_gap 3.7               ;# holds the array's two TopMetal2 drops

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

# Global lines: each shared net has a Metal3 line across the cell and a Metal4 line
# from bottom to top, joined where they cross, so mirrored neighbours connect by abutment
set global_nets {trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 col rst bsel1 bsel2 bsel3 bsel4 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss}
set line_pitch 0.46
foreach net $global_nets index [lsort -integer [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} 0 end]] {
    set vline($net) [snap [expr {$pixel_width - 0.5 - $index * $line_pitch}]]
}
foreach net {trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4} index {0 1 2 3 4 5 6 7} {
    set hline($net) [snap [expr {0.6 + $index * $line_pitch}]]
}
foreach net {col rst bsel1 bsel2 bsel3 bsel4 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss} index {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    set hline($net) [snap [expr {28.6 + $index * $line_pitch}]]
}

# DEMODULATOR
# Buckets 1 and 3 on the left, 2 and 4 mirrored on the right. Each bucket's switches sit
# under its sampling capacitor, next to the capacitor's top plate drop.
set switch_w 0.15
set switch_l 0.13
set vamp_y 23.5
set bucket_y(1) 40.0
set bucket_y(2) 40.5
set bucket_y(3) 41.0
set bucket_y(4) 41.5

new_cell demodulator

set ci_x(1) $edge
set ci_y(1) $ci_top
set ci_x(2) [snap [expr {$edge + $ci_plate + $channel}]]
set ci_y(2) $ci_top
set ci_x(3) $edge
set ci_y(3) $ci_bottom
set ci_x(4) $ci_x(2)
set ci_y(4) $ci_bottom

# Integration capacitors, drops in a pinwheel around the channel cross
foreach bucket {1 2 3 4} {
    device ci$bucket cap_cmim $ci_x($bucket) $ci_y($bucket) w $ci_size l $ci_size wmax 40 lmax 40
}
set ci_exit_step 2.0
set ci_exit(1) [list [snap [expr {$cross_x - $channel / 2.0 - $ci_exit_step}]] [snap [expr {$ci_top - $exit_offset}]] s]
set ci_exit(4) [list [snap [expr {$cross_x + $channel / 2.0 + $ci_exit_step}]] [snap [expr {$ci_top - $channel + $exit_offset}]] n]
set ci_exit(3) [list [snap [expr {$cross_x - $channel / 2.0 + $exit_offset}]] [snap [expr {$cross_y - $channel / 2.0 - $ci_exit_step}]] e]
set ci_exit(2) [list [snap [expr {$cross_x + $channel / 2.0 - $exit_offset}]] [snap [expr {$cross_y + $channel / 2.0 + $ci_exit_step}]] w]
foreach bucket {1 2 3 4} {
    top_plate_exit {*}$ci_exit($bucket)
}

# Sampling capacitors, drops toward the array
set cs_y(1) $cs_upper_y
set cs_y(3) $cs_lower_y
set cs_y(2) $cs_upper_y
set cs_y(4) $cs_lower_y
set cs_exit_x(left) [snap [expr {$cs_left + $cs_plate + $exit_offset}]]
set cs_exit_x(right) [mirror_x $cs_exit_x(left)]
foreach bucket {1 3} {
    device cs$bucket cap_cmim $cs_left [snap [expr {$cs_y($bucket) - $cs_plate / 2.0}]] w $cs_size l $cs_size
    top_plate_exit $cs_exit_x(left) $cs_y($bucket) e
}
foreach bucket {2 4} {
    device cs$bucket cap_cmim [snap [expr {$pixel_width - $cs_left - $cs_plate}]] [snap [expr {$cs_y($bucket) - $cs_plate / 2.0}]] w $cs_size l $cs_size
    top_plate_exit $cs_exit_x(right) $cs_y($bucket) w
}

# Switches: track switch outside, share switch inside, gates contacted below
set group_x(1) 15.0
set group_x(3) 10.0
set group_x(2) [mirror_x [expr {15.0 + 2.87}]]
set group_x(4) [mirror_x [expr {10.0 + 2.87}]]
foreach bucket {1 2 3 4} {
    set y [snap [expr {$cs_y($bucket) - 0.255}]]
    if {$bucket % 2} {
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
    set cs_exit [expr {$bucket % 2 ? $cs_exit_x(left) : $cs_exit_x(right)}]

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
    hwire m3 $bucket_y($bucket) $x $exit_x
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
hwire m3 $vamp_y $vamp_x(3) $vamp_x(4)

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
save demodulator
gds write $out_dir/demodulator.gds
