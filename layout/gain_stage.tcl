# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gain_stage.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]
require ota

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

# The inner columns are 5.36 um apart, so a Metal5 island for TopVia1 fits between C2 and
# its row neighbours. The dummy columns sit 4.55 um out to keep the array within the
# strip, which leaves 1.85 um between their TopMetal1 and that of the C1 units.
array set column_offset {-2 -9.91 -1 -5.36 0 0 1 5.36 2 9.91}
array set row_offset {-2 -9.8 -1 -4.9 0 0 1 4.9 2 9.8}

new_cell gain_stage
place ota
set centre_x [local_x $array_x]
set centre_y [local_y $array_y]
set vin_x [snap [expr {$centre_x + $column_offset(-1)}]]
set vin_y [local_y $drop_y]
set vout_x $centre_x
set vout_y [local_y $vamp_y]

# unit array
for {set column -2} {$column <= 2} {incr column} {
    for {set row -2} {$row <= 2} {incr row} {
        set x [snap [expr {$centre_x + $column_offset($column)}]]
        set y [snap [expr {$centre_y + $row_offset($row)}]]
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
rect m5 [expr {$centre_x - $outer_x}] [expr {$centre_y - $outer_y}] [expr {$centre_x + $outer_x}] [expr {$centre_y + $lower_top}]

# vin plate around C2, 1.06 um from it in x and 0.6 um in y
set vin_bottom [expr {$row_offset(-1) - $unit_half}]
set c2_gap_x [expr {$column_offset(1) - $unit_half}]
set c2_gap_y [expr {$unit_half + 0.6}]
rect m5 [expr {$centre_x - $outer_x}] [expr {$centre_y + $vin_bottom}] [expr {$centre_x + $outer_x}] [expr {$centre_y - $c2_gap_y}]
rect m5 [expr {$centre_x - $outer_x}] [expr {$centre_y + $c2_gap_y}] [expr {$centre_x + $outer_x}] [expr {$centre_y + $outer_y}]
rect m5 [expr {$centre_x - $outer_x}] [expr {$centre_y + $vin_bottom}] [expr {$centre_x - $c2_gap_x}] [expr {$centre_y + $outer_y}]
rect m5 [expr {$centre_x + $c2_gap_x}] [expr {$centre_y + $vin_bottom}] [expr {$centre_x + $outer_x}] [expr {$centre_y + $outer_y}]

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
set vsum_left_x [snap [expr {$centre_x - $column_offset(1) / 2.0}]]
set vsum_right_x [snap [expr {$centre_x + $column_offset(1) / 2.0}]]
foreach x [list $vsum_left_x $vsum_right_x] {
    via via5 $x $centre_y
    via via4 $x $centre_y
}
via via3 $vsum_left_x $centre_y
vwire m3 $vsum_left_x $centre_y $ota_vinn_y
keep_point vsum_foot $vsum_left_x $ota_vinn_y

# vin from the plate and vout from C2 down to Metal4
stack $vin_x $unit_y(-1,1) 4 5
vwire m4 $vin_x $unit_y(-1,1) $vin_y
via via3 $vin_x $vin_y
stack $vout_x $ota_out_y 3 5
vwire m4 $vout_x $ota_out_y $vout_y
via via3 $vout_x $vout_y

# ring to the tail's ground line
stack [expr {$centre_x + 3.0}] $ota_vss_y 3 5

# reset switch, its dummy and the local inverter, gates contacted above
set switch_y 3.5
device m8 sg13_lv_nmos 18.7 $switch_y w $reset_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m9 sg13_lv_nmos 20.2 $switch_y w $dummy_switch_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m10 sg13_lv_nmos 21.7 $switch_y w $inverter_n_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m11 sg13_lv_pmos 24.4 $switch_y w $inverter_p_w l $reset_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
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
hwire m3 $ota_out_y 10.5 $x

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
hwire m3 $rst_n_y $x 22.5
vwire m3 22.5 $rst_n_y $low_y

# reset line
set rst_y 5.8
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
hwire m3 $ota_vdd_y 17.2 $x
rect nwell 23.8 2.1 26.8 5.1
ntap $x 2.6
vwire m1 $x 2.6 [expr {$low_y + 0.5}] 0.26

# pseudo-resistor in its own well on mid
set pseudo_y 11.0
device m6 sg13_lv_pmos 18.0 $pseudo_y w $pseudo_w l $pseudo_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device m7 sg13_lv_pmos 21.6 $pseudo_y w $pseudo_w l $pseudo_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
foreach name {m6 m7} {
    set pins($name) [small_terms $name n]
}
lassign [pin_end m6 S] x1 mid_y
via via2 $x1 $mid_y {0.2 0.38}
hwire m3 $mid_y $x1 21.4 0.38
lassign [gate_end m6] x1 gate_y
hwire m2 $gate_y $x1 25.8
vwire m2 21.4 $gate_y $mid_y
via via2 21.4 $mid_y
lassign [pin_end m7 S] x2
hwire m2 $mid_y $x2 25.8
vwire m2 25.8 $mid_y $gate_y
rect nwell 17.7 10.5 27.4 13.1
ntap 26.7 11.8
hwire m1 11.8 26.7 25.8 0.3
via via1 25.8 11.8
lassign [pin_end m6 D] x
via via2 $x $mid_y {0.2 0.38}
via via3 $x $mid_y
vwire m4 $x $mid_y $ota_out_y
via via3 $x $ota_out_y
rect m3 [expr {$x - 0.19}] [expr {$ota_out_y - 0.19}] 18.95 [expr {$ota_out_y + 0.1}]
lassign [pin_end m7 D] x
stack $x $mid_y 2 4

# vsum on Metal4 from the right drop to the switches and the pseudo-resistor
vwire m4 $vsum_switch_x $low_y $centre_y
hwire m4 $centre_y $vsum_right_x $x
vwire m4 $x $centre_y $mid_y

# COMMON-MODE SAMPLE
# The switch sits left of the OTA between the two left sampling capacitors, the hold
# capacitor in the upper left corner of the strip. vplus runs on Metal2 up to a Metal3 line
# under the strip's top edge, and on Metal3 and Metal2 to the OTA's + input.
set sample_w 0.15
set sample_l 0.13
set hold_size 8.16
set hold_plate [expr {$hold_size + 1.2}]
set hold_exit [list -12.6 [local_y [expr {$edge + $array_plate + $exit_offset}]] n]
set vplus_y [lindex $hold_exit 1]
set vplus_branch_y 8.0
set vplus_drop_x 2.2

device m12 sg13_lv_nmos -0.4 7.1 w $sample_w l $sample_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set pins(m12) [small_terms m12 s]
device c3 cap_cmim [local_x $edge] [local_y [expr {$edge + $array_plate - $hold_plate}]] w $hold_size l $hold_size
top_plate_exit {*}$hold_exit
keep_point hold_exit {*}[lrange $hold_exit 0 1]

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

# The hold plate reaches vss only through the demodulator's left sampling plates, so the
# block draws that path itself, inside those plates and the bridge between them, down to
# the sample switch's substrate tie.
set hold_link_y 11.5
set bridge_left [local_x $cs_bridge_x]
set bridge_right [local_x [expr {$cs_bridge_x + $cs_bridge_w}]]
lassign $sample_tap tap_x tap_y
rect m5 [local_x [expr {$edge + $hold_plate - 0.5}]] [expr {$hold_link_y - 0.5}] $bridge_right [expr {$hold_link_y + 0.5}]
rect m5 $bridge_left [expr {$tap_y - 0.5}] $bridge_right [expr {$hold_link_y + 0.5}]
rect m5 $bridge_left [expr {$tap_y - 0.5}] [expr {$tap_x + 0.19}] [expr {$tap_y + 0.5}]

# LINE TAPS
# vcm climbs on Metal4 above the switch, away from bucket 1's riser and the held + input
# on Metal2.
lassign [dict get $pins(m12) D] x y
set vcm_turn_y 11.5
vwire m2 $x $y $vcm_turn_y
via via2 $x $vcm_turn_y {0.2 0.38}
via via3 $x $vcm_turn_y
vwire m4 $x $vcm_turn_y [line_y vcm]
line_via3 vcm $x

# rst climbs left of bucket 1's sampling node, which it would otherwise cross; the kick of
# its falling edge onto that node alone is a residual in Q. The two gate groups join on
# the rst line.
lassign $sample_gate x y
set rst_jog_y 9.3
set rst_climb_x -4.2
vwire m4 $x $y $rst_jog_y
hwire m4 $rst_jog_y $rst_climb_x $x
vwire m4 $rst_climb_x $rst_jog_y [line_y rst]
line_via3 rst $rst_climb_x
set rst_tap_x 23.6
stack $rst_tap_x $rst_y 2 4
vwire m4 $rst_tap_x $rst_y [line_y rst]
line_via3 rst $rst_tap_x
hwire m3 [line_y rst] $rst_climb_x $rst_tap_x

# tail bias up to vbn_ota
lassign $tail_gate x y
stack $x [expr {$y + 0.1}] 2 4
vwire m4 $x [expr {$y + 0.1}] [line_y vbn_ota]
line_via3 vbn_ota $x

# PORTS
port_label vin m3 $vin_x $vin_y
port_label vout m4 $vout_x $vout_y
port_label vsum m6 $centre_x $centre_y
rect m4 8.8 [expr {$ota_vinn_y - 0.1}] 9.2 [expr {$ota_vinn_y + 0.1}]
port_label vinn m4 9.0 $ota_vinn_y
lassign [dict get $pins(m12) D] x y
port_label vcm m2 $x $y
port_label rst m2 [lindex $rst_x 0] $rst_y
lassign $tail_gate x y
rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
port_label vbn_ota m2 $x [expr {$y + 0.2}]
port_label vdd m3 21.2 $ota_vdd_y
port_label vss m5 [expr {$centre_x - $outer_x + 0.5}] $unit_y(-2,-2)
finish_cell gain_stage
