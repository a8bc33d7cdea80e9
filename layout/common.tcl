# Usage: source from a block's layout script, in a Magic session with the kit's rcfile.
# LAYOUT_DIR names the output folder and LAYOUT_TOP the one cell that the session writes,
# by default the cell of the script that the session runs.

if {[info exists layout_dir]} {
    return
}
set layout_dir [file dirname [file normalize [info script]]]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set top_cell [expr {[info exists env(LAYOUT_TOP)] ? $env(LAYOUT_TOP) : ""}]
set script_depth 0
set drawn_cells {}
file mkdir $out_dir
drc off
crashbackups stop

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2 {action paint}} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    $action $layer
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

# Vias from metal `from` up to metal `to` (6 is TopMetal1)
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
    keep_point $name $x $y
}

# Points of a cell that the cells placing it draw to, in the cell's own coordinates
proc keep_point {name x y} {
    set ::points($::cell,$name) [list $x $y]
}

# Substrate tie: one contact on p+ active under Metal1
proc ptap {x y} {
    rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Well tie: one contact on n+ active in its own piece of n-well
proc ntap {x y} {
    rect nwell [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect nsd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect nsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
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
        rect m2 [expr {$x - 0.1}] [expr {$via_y - $away * 0.1}] [expr {$x + 0.1}] [expr {$via_y + $away * 0.62}]
        dict set result $name [list $x $via_y]
    }
    return $result
}

# Top plate exit: TopMetal1 tab over the plate edge, TopVia1 on a Metal5 island 0.4 um
# from the plate, and a via stack down to metal `to` (Metal2 unless given)
set exit_offset 0.71
proc top_plate_exit {x y direction {to 2}} {
    set tab [expr {0.21 + 0.42}]
    switch $direction {
        e { rect m6 [expr {$x - 2.0}] [expr {$y - 0.82}] [expr {$x + $tab}] [expr {$y + 0.82}] }
        w { rect m6 [expr {$x - $tab}] [expr {$y - 0.82}] [expr {$x + 2.0}] [expr {$y + 0.82}] }
        n { rect m6 [expr {$x - 0.82}] [expr {$y - 2.0}] [expr {$x + 0.82}] [expr {$y + $tab}] }
        s { rect m6 [expr {$x - 0.82}] [expr {$y - $tab}] [expr {$x + 0.82}] [expr {$y + 2.0}] }
    }
    via via5 $x $y
    stack $x $y $to 5
}

# CELLS
proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set ::cell $name
}

# Draws a cell from its own script, once a session
proc require {name} {
    if {$name in $::drawn_cells} {
        return
    }
    incr ::script_depth
    uplevel #0 [list source [file join $::layout_dir $name.tcl]]
    incr ::script_depth -1
}

# Magic leaves pSD out of a cell that an earlier GDS write of the same session already
# holds, so each session writes one top cell.
proc write_top {name} {
    set top [expr {$::top_cell ne "" ? $::top_cell : ($::script_depth == 0 ? $name : "")}]
    if {$top eq $name} {
        gds write $::out_dir/$name.gds
    }
}

# The session ends with the script that it ran
proc finish_cell {name} {
    lappend ::drawn_cells $name
    write_top $name
    if {$::script_depth == 0} {
        quit -noprompt
    }
}
