# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pixel.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]
foreach block {demodulator gain_stage follower photoreceptor} {
    require $block
}

# PIXEL
# The blocks at their origins, the joints between them, and the column lines with their
# shields and fill
new_cell pixel
foreach block {demodulator gain_stage follower photoreceptor} {
    place $block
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

# sampling capacitors' bottom plates and the lower dummy row to ground
set bridge_y [snap [expr {$array_y - 2 * $unit_pitch + 1.05}]]
foreach x [list 19.5 [mirror_x 22.8]] {
    rect m5 $x [expr {$bridge_y - 0.5}] [expr {$x + 3.3}] [expr {$bridge_y + 0.5}]
}
via via4 3.3 $hline(vss)
via via4 $vline(vss) 45.0 {0.2 0.38}

# gain stage's inverting input on the left vsum drop
lassign [point ota inn] x y
via via3 $x $y
hwire m3 $y $x [lindex [point gain_stage vsum_foot] 0]

# photoreceptor output on the array input, feedback gate on vpr
lassign [point photoreceptor vpr] x y
hwire m3 $y $x [lindex [point gain_stage vin] 0]
lassign [point photoreceptor fb] x y
vwire m2 $x $y $drop_y
via via2 $x $drop_y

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
foreach pin [list [point photoreceptor vref_pr] [point photoreceptor vbp_pr] [point gain_stage hold_exit]] {
    lassign $pin x y
    rect m4 [expr {$x - $pad_gap}] [expr {$y - $pad_gap}] [expr {$x + $pad_gap}] [expr {$y + $pad_gap}] erase
}
lassign [point photoreceptor vdd] x y
set foot_y [lindex [point photoreceptor vdd_foot] 1]
rect m4 [expr {$x - $pad_gap}] [expr {$foot_y - $pad_gap}] [expr {$x + $pad_gap}] [expr {$y + $pad_gap}] erase
lassign [point photoreceptor t_foot] t_x t_y
set t_line_y [lindex [point photoreceptor t_head] 1]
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
foreach net {pd sel sel_n} block {photoreceptor follower follower} layer {m3 m2 m2} {
    lassign [point $block $net] x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set port_at($net) [list $layer $x $y]
}
port_label pd {*}$port_at(pd)
foreach net {col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4} {
    port_label $net m4 $vline($net) 0.2
}
port_label sel {*}$port_at(sel)
port_label sel_n {*}$port_at(sel_n)
foreach net {col_rst vcm vref_pr vbp_pr vbn_ota vdd vss} {
    port_label $net m4 $vline($net) 0.2
}
box values 0 0 ${pixel_width}um ${pixel_height}um
property FIXED_BBOX [box values]
finish_cell pixel
