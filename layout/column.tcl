# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
# after the pixel, the bias block and the readout are written to LAYOUT_DIR

set env(LAYOUT_TOP) column
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

# CELLS
# The pixel, the bias block and the readout are read from their finished GDS, which
# holds the resistor layers that Magic leaves out, and the line drivers from the kit's
# library. Read-only cells are written back as read. The generator cells that two files
# share are named by their parameters, so the first copy read stands for both.
gds readonly true
gds noduplicates true
gds read [file join $out_dir pixel.gds]
gds read [file join $out_dir bias.gds]
gds read [file join $out_dir readout.gds]
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

new_cell column

proc place_cell {cell name x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    if {$flip} {
        upsidedown
    }
    set bounds [box values]
    select clear
    return $bounds
}

# FLOORPLAN
# From the bottom: the bias block, the eight pixels, a fan band of one Metal3 track a
# line, and the driver row. The select lines run down a channel right of the array. The
# readout sits in the empty upper right corner of the bias block (x 50.8 to 68.84,
# y 377.8 to 389.6), under the feet of the array's col and col_rst risers.
#
# The select channel's pitch is twice the array's. At 0.46 um its sixteen lines held
# 2.4 pF, about 4 nW a pixel at two edges a frame, which is all the power row has left;
# at 0.92 um they hold 1.1 pF.
set column_pixels 8
set channel_x [snap [expr {$pixel_width + 0.66}]]
set channel_pitch 0.92
set fan_gap 1.0
set track_pitch 0.6
set rail_to_track 1.2
set cell_height 3.78
set pin_reach 0.72              ;# input Metal2 above the row's vdd_logic rail

# sel and sel_n leave the pixel on Metal3 at these heights in pixel coordinates, through
# the gap above the tap band; sel reaches its height from its pin on Metal2
set stub_y(sel) 37.3
set stub_y(sel_n) 38.5

# BIAS AND ARRAY
# The bias block's risers meet the lower pixel's at the block's top edge. Pixels are
# mirrored about every edge they share, as in the tile, so the Metal4 lines run through
# by abutment.
set array_y [lindex [place_cell bias bias_0 0 0] 3]
for {set k 0} {$k < $column_pixels} {incr k} {
    place_cell pixel pixel_$k 0 [snap [expr {$array_y + $k * $pixel_height}]] [expr {$k % 2}]
}
set array_top [snap [expr {$array_y + $column_pixels * $pixel_height}]]

# READOUT
# In the bias block's empty upper right corner, 1 um under the array, with its col
# riser under the array's. col_rst comes down from its riser's foot round the readout's
# right side, vbp_col from the bias block's track up beside the block's vdd riser, and
# the readout's rails join the block's vdd and vss risers.
set readout_width 12.5          ;# layout/readout.tcl's block
set readout_height 9.6
set readout_col_x 4.2           ;# its col riser
set readout_x [snap [expr {$vline(col) - $readout_col_x}]]
set readout_y [snap [expr {$array_y - 1.0 - $readout_height}]]
place_cell readout readout_0 $readout_x $readout_y

lassign [term readout_0 col] x y
vwire m4 $x $y $array_y

set under_array [snap [expr {$array_y - 0.5}]]
set reset_x [snap [expr {$readout_x + $readout_width + 0.56}]]
lassign [term readout_0 col_rst] x y
vwire m4 $vline(col_rst) $under_array $array_y
via via3 $vline(col_rst) $under_array {0.38 0.2} {0.2 0.38}
hwire m3 $under_array $vline(col_rst) $reset_x
via via2 $reset_x $under_array {0.2 0.38} {0.38 0.2}
vwire m2 $reset_x $y $under_array
hwire m2 $y $x $reset_x

lassign [term bias_0 vbp_col] x1 y1
lassign [term readout_0 vbp_col] x2 y2
set climb_x [snap [expr {$vline(vdd) + 0.9}]]
hwire m3 $y1 $x1 $climb_x
via via3 $climb_x $y1 {0.38 0.2} {0.2 0.38}
vwire m4 $climb_x $y1 $y2
via via3 $climb_x $y2 {0.38 0.2} {0.2 0.38}
hwire m3 $y2 $climb_x $x2

foreach net {vdd vss} {
    lassign [term readout_0 $net] x y
    hwire m3 $y $vline($net) $readout_x
    via via3 $vline($net) $y {0.38 0.2} {0.2 0.38}
}

# DRIVER ROW
# An inverter pair for each pixel, a fill cell under the vss tie, which keeps the well
# continuous, and the buffers in the order of their risers. The tie sits on the array's
# vss riser.
set column_lines {bsel1 bsel2 rst bsel3 bsel4 col_rst shr2 trk4 shr1 trk3 shr4 trk2 shr3 trk1}
array set cell_width {sg13g2_buf_1 1.92 sg13g2_inv_1 1.44 sg13g2_fill_2 0.96}
array set output_x {sg13g2_buf_1 1.45 sg13g2_inv_1 0.97}
array set input_at {sg13g2_buf_1 {0.48 2.1} sg13g2_inv_1 {0.47 1.685}}
set output_y 2.5

set row {}
for {set k 0} {$k < $column_pixels} {incr k} {
    lappend row [list sg13g2_inv_1 drive_sel$k sel$k] [list sg13g2_inv_1 drive_sel_p$k {}]
}
lappend row [list sg13g2_fill_2 vss_tie {}]
foreach net $column_lines {
    lappend row [list sg13g2_buf_1 drive_$net $net]
}

set line_count [expr {[llength $column_lines] + 2 * $column_pixels}]
set row_y [snap [expr {$array_top + $fan_gap + ($line_count - 1) * $track_pitch + $rail_to_track}]]
set tie_x $vline(vss)
set x [snap [expr {$tie_x - $cell_width(sg13g2_fill_2) / 2.0 - 2 * $column_pixels * $cell_width(sg13g2_inv_1)}]]
set row_left $x
foreach entry $row {
    lassign $entry cell name input
    place_cell $cell $name $x $row_y
    if {$cell ne "sg13g2_fill_2"} {
        lassign $input_at($cell) dx dy
        set input_pin($name) [list [snap [expr {$x + $dx}]] [snap [expr {$row_y + $dy}]]]
        set output_pin($name) [list [snap [expr {$x + $output_x($cell)}]] [snap [expr {$row_y + $output_y}]]]
    }
    if {$input ne ""} {
        set row_input($name) $input
    }
    set x [snap [expr {$x + $cell_width($cell)}]]
}
set row_right $x

# rails
set rail_top [snap [expr {$row_y + $cell_height}]]
rect m1 $row_left [expr {$row_y - 0.22}] $row_right [expr {$row_y + 0.22}]
rect m1 $row_left [expr {$rail_top - 0.22}] $row_right [expr {$rail_top + 0.22}]

# vss tie: the row's vss rail on the array's vss riser
stack $tie_x $row_y 1 4
vwire m4 $tie_x $array_top $row_y

# driver pins: inputs up to the top edge on Metal2, outputs onto Metal2 for the fan band
set pin_top [snap [expr {$rail_top + $pin_reach}]]
foreach name [array names input_pin] {
    lassign $input_pin($name) x y
    via via1 $x $y {0.2 0.3} {0.2 0.3}
}
foreach name [array names row_input] {
    lassign $input_pin($name) x y
    vwire m2 $x $y $pin_top
}

# each inverter pair: sel_n from the first into the second
for {set k 0} {$k < $column_pixels} {incr k} {
    lassign $output_pin(drive_sel$k) x1
    lassign $input_pin(drive_sel_p$k) x2 y
    set output_pin(drive_sel$k) [list $x1 $y]
    hwire m2 $y $x1 $x2
}

# SELECT CHANNEL
# Each pixel's sel and sel_n run down a channel right of the array on Metal4, the lines
# of the upper pixels nearest the array, and the line of each pair whose stub is higher
# nearer still, so no stub crosses a line. They meet no bias line: those rise at the
# array's left edge.
set index 0
for {set k [expr {$column_pixels - 1}]} {$k >= 0} {incr k -1} {
    set stubs {}
    foreach net {sel sel_n} {
        lassign [term pixel_$k $net] x y
        set base [expr {$array_y + $k * $pixel_height}]
        set height [expr {$k % 2 ? $pixel_height - $stub_y($net) : $stub_y($net)}]
        lappend stubs [list [snap [expr {$base + $height}]] $net $x $y]
    }
    foreach stub [lsort -real -decreasing -index 0 $stubs] {
        lassign $stub y net pin_x pin_y
        set line_x [snap [expr {$channel_x + $index * $channel_pitch}]]
        if {$y != $pin_y} {
            vwire m2 $pin_x $pin_y $y
        }
        via via2 $pin_x $y {0.2 0.38} {0.38 0.2}
        hwire m3 $y $pin_x $line_x
        via via3 $line_x $y {0.38 0.2} {0.2 0.38}
        set line_top($net$k) [list $line_x $y]
        incr index
    }
}
set channel_right [snap [expr {$channel_x + ($index - 1) * $channel_pitch + 0.1}]]

# FAN BAND
# One Metal3 track a line between the array's top edge and the row: each riser or
# channel line climbs on Metal4 to its track, and each driver output drops on Metal2.
set fan {}
foreach net $column_lines {
    lappend fan [list drive_$net $vline($net) $array_top]
}
for {set k [expr {$column_pixels - 1}]} {$k >= 0} {incr k -1} {
    lappend fan [list drive_sel$k {*}$line_top(sel_n$k)] [list drive_sel_p$k {*}$line_top(sel$k)]
}
set track_y [snap [expr {$array_top + $fan_gap}]]
foreach entry $fan {
    lassign $entry name line_x line_bottom
    lassign $output_pin($name) driver_x driver_y
    via via1 $driver_x $driver_y {0.2 0.3} {0.2 0.3}
    vwire m4 $line_x $line_bottom $track_y
    via via3 $line_x $track_y {0.38 0.2} {0.2 0.38}
    hwire m3 $track_y $line_x $driver_x
    via via2 $driver_x $track_y {0.2 0.38} {0.38 0.2}
    vwire m2 $driver_x $track_y $driver_y
    set track_y [snap [expr {$track_y + $track_pitch}]]
}

# PORTS
foreach name [array names row_input] {
    lassign $input_pin($name) x
    port_label $row_input($name) m2 $x [snap [expr {$pin_top - 0.1}]]
}
for {set k 0} {$k < $column_pixels} {incr k} {
    lassign [term pixel_$k pd] x y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label pd$k m3 $x $y
}
lassign [term readout_0 out] x y
rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
port_label out m2 $x $y
foreach net {iref rst_n} {
    lassign [term bias_0 $net] x y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label $net m3 $x $y
}
foreach net {vdd vss} {
    set y [snap [expr {$array_y + 0.2}]]
    rect m4 [expr {$vline($net) - 0.1}] [expr {$y - 0.2}] [expr {$vline($net) + 0.1}] [expr {$y + 0.2}]
    port_label $net m4 $vline($net) $y
}
port_label vdd_logic m1 [snap [expr {$row_left + 0.3}]] $rail_top

set column_width [snap [expr {max($channel_right + 0.3, $row_right)}]]
box values 0 0 ${column_width}um ${pin_top}um
property FIXED_BBOX [box values]
finish_cell column
