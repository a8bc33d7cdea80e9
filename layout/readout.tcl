# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/readout.tcl

source [file join [file dirname [info script]] common.tcl]

# FLOORPLAN
# The pMOS share one well under the vdd rail, the inverter's nMOS and the resistor sit
# on the substrate above the vss rail. col leaves at the top towards the array, out at
# the bottom towards the converter, vbp_col on the left and col_rst on the right.
set block_width 12.5
set block_height 9.6
set vss_y 0.4
set vdd_y 9.2
set rail_w 0.6
set col_y 6.4                   ;# col joins the source and the pull-up on Metal3
set reset_n_y 8.1
set col_x 4.2
set col_rst_y 4.0

set source_w 3.0
set source_l 2.0
set pull_up_w 0.15
set pull_up_l 2.0
set inverter_n_w 0.15
set inverter_p_w 0.3
set inverter_l 0.13
set resistor_w 1.0
set resistor_l 1.0

new_cell readout

# DEVICES
# The inverter's gate contacts face each other, so its two gates join on one short
# Metal2 piece between the devices.
device mc sg13_lv_pmos 0.6 4.4 w $source_w l $source_l nf 1 topc 1 botc 0
device mr sg13_lv_pmos 4.6 6.6 w $pull_up_w l $pull_up_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device mrp sg13_lv_pmos 9.0 5.2 w $inverter_p_w l $inverter_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
device mrn sg13_lv_nmos 9.31 2.2 w $inverter_n_w l $inverter_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device r1 rppd 4.56 1.4 w $resistor_w l $resistor_l bar 0 guard 0
set pins(mr) [small_terms mr n]
set pins(mrp) [small_terms mrp s]
set pins(mrn) [small_terms mrn n]

# supply rails
foreach y [list $vss_y $vdd_y] {
    rect m3 0 [expr {$y - $rail_w / 2.0}] $block_width [expr {$y + $rail_w / 2.0}]
}

# wells and substrate
rect nwell 0.3 4.1 12.2 8.4
ntap 11.4 6.5
via via1 11.4 6.5
vwire m2 11.4 6.5 $vdd_y
via via2 11.4 $vdd_y
ptap 7.0 2.0
via via1 7.0 2.0
vwire m2 7.0 2.0 $vss_y
via via2 7.0 $vss_y

# column source: drain on col, gate on vbp_col, source to vdd on Metal3, clear of the
# generator's gate strap
lassign [term mc D] x
via via2 $x $col_y
lassign [term mc S] x
via via2 $x 7.3
vwire m3 $x 7.3 $vdd_y
lassign [term mc G] x y
set vbp_x [snap [expr {$x - 0.65}]]
via via2 $vbp_x $y
rect m3 0 [expr {$y - 0.1}] $vbp_x [expr {$y + 0.1}]
set vbp_pin [list 0.2 $y]

# col: source drain, pull-up drain and resistor head
lassign [dict get $pins(mr) D] x
via via2 $x $col_y
lassign [term mc D] source_x
hwire m3 $col_y $source_x $x
lassign [term r1 R1] r1_x r1_y
vwire m2 $x $r1_y $col_y
via via3 $col_x $col_y
rect m4 [expr {$col_x - 0.1}] $col_y [expr {$col_x + 0.1}] $block_height
set col_pin [list $col_x [expr {$block_height - 0.2}]]

# out: resistor foot down to the bottom edge
lassign [term r1 R2] x y
rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
set out_pin [list $x 0.2]

# pull-up: source to vdd, gate on reset_n
lassign [dict get $pins(mr) S] x y
vwire m2 $x $y $vdd_y
via via2 $x $vdd_y
lassign [dict get $pins(mr) G] x y
via via2 $x $reset_n_y
set reset_n_x(pull_up) $x

# inverter: drains on reset_n through a Metal3 riser, gates joined on Metal2 to col_rst
lassign [dict get $pins(mrp) D] x
set reset_n_x(riser) $x
via via2 $x 6.45
lassign [dict get $pins(mrn) D] x y
via via2 $x 1.7
vwire m3 $reset_n_x(riser) 1.7 $reset_n_y
hwire m3 $reset_n_y $reset_n_x(pull_up) $reset_n_x(riser)
lassign [dict get $pins(mrp) S] x
vwire m2 $x 6.45 $vdd_y
via via2 $x $vdd_y
lassign [dict get $pins(mrn) S] x
vwire m2 $x 1.6 $vss_y
via via2 $x $vss_y
lassign [dict get $pins(mrn) G] x1
lassign [dict get $pins(mrp) G] x2
rect m2 [expr {min($x1, $x2) - 0.1}] 3.6 [expr {max($x1, $x2) + 0.1}] 4.55
rect m2 $x1 [expr {$col_rst_y - 0.1}] $block_width [expr {$col_rst_y + 0.1}]
set col_rst_pin [list [expr {$block_width - 0.2}] $col_rst_y]

# PORTS
port_label col m4 {*}$col_pin
port_label out m2 {*}$out_pin
port_label col_rst m2 {*}$col_rst_pin
port_label vbp_col m3 {*}$vbp_pin
port_label vdd m3 [expr {$block_width / 2.0}] $vdd_y
port_label vss m3 [expr {$block_width / 2.0}] $vss_y
box values 0 0 ${block_width}um ${block_height}um
property FIXED_BBOX [box values]
finish_cell readout
