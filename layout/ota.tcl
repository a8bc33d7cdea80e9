# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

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

set ota_vss_y 0.0
set ota_tail_y 2.1
set ota_vinn_y 5.1
set ota_inp_y 5.7
set ota_mir_y 6.4
set ota_out_y 8.4
set ota_vdd_y 9.0

new_cell ota

# tail
device m5 sg13_lv_nmos 0.0 0.4 w $tail_finger_w l $tail_l nf $tail_fingers conn_gates 1 viagate 0 topc 1 botc 0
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
set tail_gate [list 17.7 $y]
via via1 {*}$tail_gate {0.3 0.3} {0.2 0.8}

# input pair
set half_w [expr {$pair_w / 2.0}]
foreach name {m1a m2a m2b m1b} x {3.2 5.4 7.6 9.8} {
    device $name sg13_lv_nmos $x 2.4 w $half_w l $pair_l nf 1 topc 1 botc 0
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
stack 6.8 $ota_vinn_y 2 4
hwire m4 $ota_vinn_y 6.8 9.2

# mirror as A B B A in one row above the pair, gates contacted below on the mir line.
# XM3's drains join their gates, XM4's meet the out line, and the sources rise to their
# degeneration lines, which climb on Metal4 to the resistors under the right integration
# capacitors.
set mirror_y 6.8
set deg_mir_y 10.5
set deg_out_y 11.1
set half_w [expr {$mirror_w / 2.0}]
foreach name {m3a m4a m4b m3b} x {2.8 5.3 7.8 10.3} {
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
hwire m3 $ota_out_y [lindex $out_x 0] 10.8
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
set deg_x(left) 30.0
set deg_x(right) 35.4
set deg_y(lower) 44.1
set deg_y(upper) 68.1
set deg_join_y 67.53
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

# upper ends on the vdd riser
set deg_vdd_x [riser_x vdd]
lassign $head_top(r3b,$last) x1 deg_vdd_y
lassign $head_top(r4b,$last) x2
via via2 $x1 $deg_vdd_y
via via2 $x2 $deg_vdd_y
hwire m3 $deg_vdd_y $deg_vdd_x [expr {max($x1, $x2)}]
via via3 $deg_vdd_x $deg_vdd_y {0.38 0.2} {0.2 0.38}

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
deg_return $head_bottom(r3a,0) 43.5 39.2 31.0 $deg_mir_pin
deg_return $head_bottom(r4a,0) [lindex $head_bottom(r4a,0) 1] 38.6 31.6 $deg_out_pin

# well and its tie
rect nwell 2.5 6.7 13.2 9.8
rect nwell 2.5 6.7 17.8 8.3
ntap 17.2 7.5
vwire m1 17.2 7.5 $ota_vdd_y 0.3
stack 17.2 $ota_vdd_y 1 3

# The resistors' upper ends meet the well tie only through the pixel's vdd lines, so the
# block draws that part of them itself: Metal3 from the tie, Metal4 up to the vdd line of
# the tap band, the line to the vdd riser and the riser up to the resistors.
set vdd_tap_x 26.8
hwire m3 $ota_vdd_y 17.2 $vdd_tap_x
via via3 $vdd_tap_x $ota_vdd_y
vwire m4 $vdd_tap_x $ota_vdd_y [line_y vdd]
line_via3 vdd $vdd_tap_x
hwire m3 [line_y vdd] $vdd_tap_x $deg_vdd_x
via via3 $deg_vdd_x [line_y vdd] {0.38 0.2} {0.2 0.38}
vwire m4 $deg_vdd_x [line_y vdd] $deg_vdd_y

# PORTS
port_label inp m2 [lindex $inp_x 0] $ota_inp_y
port_label inn m4 9.2 $ota_vinn_y
port_label out m3 [lindex $out_x end] $ota_out_y
port_label vbn_ota m2 {*}$tail_gate
port_label vdd m3 17.2 $ota_vdd_y
port_label vss m3 [lindex $tail_sources 0] $ota_vss_y
finish_cell ota
