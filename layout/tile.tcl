# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tile.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]
require pixel

# TILE
# Four pixels, 2 x 2, each neighbour mirrored about the edge it shares: two columns of
# two pixels. The Metal4 lines join across the horizontal edge, so the two pixels of a
# column share their lines, and only vdd and vss join across the vertical one. pd, sel
# and sel_n stay each pixel's own.
new_cell tile
set tile_width [snap [expr {2 * $pixel_width}]]
set tile_height [snap [expr {2 * $pixel_height}]]

foreach index {0 1 2 3} {
    set flip_x [expr {$index % 2}]
    set flip_y [expr {$index / 2}]
    set x [expr {$flip_x * $pixel_width}]
    set y [expr {$flip_y * $pixel_height}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell pixel child 0 0 parent ${x}um ${y}um
    if {$flip_x} {
        sideways
    }
    if {$flip_y} {
        upsidedown
    }
    select clear
}

proc tile_point {index x y} {
    if {$index % 2} {
        set x [expr {$::tile_width - $x}]
    }
    if {$index / 2} {
        set y [expr {$::tile_height - $y}]
    }
    return [list [snap $x] [snap $y]]
}

# PORTS
# Each pixel's own ports carry its index, and each column's lines the column's side.
# The supplies are labelled once, on the lower left pixel's Metal4.
foreach index {0 1 2 3} {
    foreach net {pd sel sel_n} layer {m3 m2 m2} {
        lassign [tile_point $index {*}[point pixel $net]] x y
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        port_label $net$index $layer $x $y
    }
}
foreach net $global_nets {
    if {$net in {vdd vss}} {
        rect m4 [expr {$vline($net) - 0.1}] 0 [expr {$vline($net) + 0.1}] 0.4
        port_label $net m4 $vline($net) 0.2
        continue
    }
    foreach side {left right} x [list $vline($net) [snap [expr {$tile_width - $vline($net)}]]] {
        rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
        port_label ${net}_$side m4 $x 0.2
    }
}
box values 0 0 ${tile_width}um ${tile_height}um
property FIXED_BBOX [box values]
finish_cell tile
