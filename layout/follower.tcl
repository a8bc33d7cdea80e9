# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/follower.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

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
set select_pin_y -4.5           ;# ends of the sel and sel_n gate lines

new_cell follower
set names {mb1 mb2 mb3 mb4 mc ma}
foreach name $names x {0.0 1.4 2.8 4.2 5.6 7.0} {
    device $name sg13_lv_nmos $x 0.0 w $select_w l $select_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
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
        vwire m2 $x $y $select_pin_y
        set sel_pin [list $x $select_pin_y]
    } else {
        vwire m2 $x $y [line_y $gate_line($name)]
        line_via2 $gate_line($name) $x
        set gate_pin($name) [list $x [line_y $gate_line($name)]]
    }
}

# buckets down to their lines
foreach bucket {1 2 3 4} {
    lassign [dict get $pins(mb$bucket) D] x y
    set line [local_y $bucket_y($bucket)]
    via via2 $x $y {0.2 0.38} {0.38 0.38}
    via via3 $x $y {0.38 0.38} {0.2 0.38}
    vwire m4 $x $y $line
    via via3 $x $line
    set bucket_pin($bucket) [list $x $line]
}

# bus with its reset switch, and the gate node
foreach terminal {{mb1 S} {mb3 S} {mb2 S} {mb4 S} {mc D} {ma D}} {
    lassign [pad_top {*}$terminal] x bus_y
    via via2 $x $bus_y {0.2 0.38} {0.2 0.38}
}
hwire m3 $bus_y [lindex [pad_top mb1 S] 0] $x
lassign [pad_top ma S] x
via via2 $x $bus_y {0.2 0.38} {0.2 0.38}
hwire m3 $bus_y $x 9.0

# bus reset level from vcm
lassign [dict get $pins(mc) S] x y
via via2 $x $y {0.2 0.38} {0.38 0.38}
via via3 $x $y {0.38 0.38} {0.2 0.38}
vwire m4 $x $y [line_y vcm]
line_via3 vcm $x
set vcm_pin [list $x [line_y vcm]]

# substrate tie
ptap 6.7 -1.1
via via1 6.7 -1.1
vwire m2 6.7 -1.1 [line_y vss]
line_via2 vss 6.7

# source follower in its own well on its source
device mf sg13_lv_pmos 9.5 -0.4 w $follower_w l $follower_l nf 1 topc 1 botc 0
lassign [term mf G] x y
vwire m3 9.0 $bus_y $y
hwire m3 $y 9.0 $x
via via2 $x $y {0.2 0.2}
rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.45}]
lassign [term mf S] x y
vwire m2 $x $y [line_y vss]
line_via2 vss $x
hwire m3 [line_y vss] 6.7 $x
set vss_pin [list $x [line_y vss]]
select cell mf
lassign [box values] well_left well_bottom well_right well_top
rect nwell 8.3 [expr {$well_bottom - 0.31}] [expr {$well_right + 0.31}] [expr {$well_top + 0.31}]
lassign [term mf D] source_x y
set source_y 1.6
via via2 $source_x $source_y {0.2 0.38}
ntap 8.9 2.6
hwire m1 2.6 8.9 $source_x 0.3

# pixel select
device ms sg13_lv_pmos 14.0 0.0 w $pixel_select_w l $pixel_select_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set pins(ms) [small_terms ms s]
lassign [pad_top ms D] x
via via2 $x $source_y {0.2 0.38} {0.2 0.38}
vwire m2 $x $source_y [lindex [pad_top ms D] 1]
hwire m3 $source_y $source_x $x
lassign [dict get $pins(ms) G] x y
vwire m2 $x $y $select_pin_y
set sel_n_pin [list $x $select_pin_y]
lassign [dict get $pins(ms) S] x y
via via2 $x $y {0.2 0.38} {0.38 0.38}
via via3 $x $y {0.38 0.38} {0.2 0.38}
vwire m4 $x $y [line_y col]
line_via3 col $x
set col_pin [list $x [line_y col]]
rect nwell 13.5 -0.5 16.9 1.8
ntap 16.1 0.4
via via1 16.1 0.4
vwire m2 16.1 0.4 [line_y vdd]
line_via2 vdd 16.1
set vdd_pin [list 16.1 [line_y vdd]]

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
finish_cell follower
