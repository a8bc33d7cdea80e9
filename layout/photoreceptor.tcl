# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/photoreceptor.tcl

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

# PHOTORECEPTOR
# The load resistor is 40 straight rppd bars in series, joined in Metal1 (Metal3 between
# the two groups), under the left integration capacitors and beside the follower. The
# transistors sit in the strip left of the sampling capacitors.
set feedback_w 0.8
set feedback_l 0.2
set amplifier_w 6.0
set amplifier_l 0.4
set follower_load_w 10.0
set follower_load_l 0.5
set source_w 2.7
set source_l 4.0
set load_w 0.5
set load_l 1400.0
set bar_count(left) 30
set bar_count(right) 10
set bar_l [snap [expr {$load_l / ($bar_count(left) + $bar_count(right))}]]
set bar_y 45.9

new_cell photoreceptor
set vpr_y [local_y $drop_y]

# load resistor
device rl_left rppd 0.0 $bar_y w $load_w l $bar_l nx $bar_count(left) bar 0 guard 0
device rl_right rppd 37.6 $bar_y w $load_w l $bar_l nx $bar_count(right) bar 0 guard 0
set bar 0
foreach side {left right} {
    for {set index 0} {$index < $bar_count($side)} {incr index} {
        set top($bar) [term rl_$side R1_$index]
        set bottom($bar) [term rl_$side R2_$index]
        incr bar
    }
}
set bars $bar
for {set bar 0} {$bar < $bars} {incr bar} {
    foreach head [list $top($bar) $bottom($bar)] {
        lassign $head x y
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    }
}
for {set bar 0} {$bar < $bars - 1} {incr bar} {
    set next [expr {$bar + 1}]
    if {$bar % 2} {
        lassign $bottom($bar) x1 y
        lassign $bottom($next) x2
    } else {
        lassign $top($bar) x1 y
        lassign $top($next) x2
    }
    if {$bar == $bar_count(left) - 1} {
        stack $x1 $y 2 3
        stack $x2 $y 2 3
        hwire m3 $y $x1 $x2
    } else {
        rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
    }
}

# transistors
device mt sg13_lv_pmos 0.0 0.0 w $follower_load_w l $follower_load_l nf 1 topc 1 botc 0
device mi sg13_lv_pmos 4.3 0.0 w $source_w l $source_l nf 1 topc 1 botc 0
select cell mi
rotate 90
device mamp sg13_lv_nmos 0.0 12.0 w $amplifier_w l $amplifier_l nf 1 topc 1 botc 0
device mfb sg13_lv_nmos 3.5 12.0 w $feedback_w l $feedback_l nf 1 topc 1 botc 0

# t: follower load source, current source drain, resistor foot
set t_x 8.7
lassign [term mt S] x1 y
lassign [term mi D] x2 t_y
via via2 $x1 $t_y {0.2 0.38}
via via2 $x2 $t_y
hwire m3 $t_y $x1 $t_x
via via3 $t_x $t_y
lassign $bottom([expr {$bars - 1}]) x y
stack $x $y 2 3
set t_line_y 45.2
vwire m3 $x $y $t_line_y
hwire m3 $t_line_y $t_x $x
via via3 $t_x $t_line_y
vwire m4 $t_x $t_y $t_line_y
keep_point t_foot $t_x $t_y
keep_point t_head $t_x $t_line_y
ntap $x1 -0.5
vwire m1 $x1 -0.5 0.4 0.3

# vpr: amplifier drain, resistor head, feedback gate. It climbs on Metal2 by the cell
# edge, which leaves Metal4 there to the bias lines.
lassign [term mamp D] x y
set vpr_x [snap [expr {$x - 0.2}]]
set drain_y $y
lassign $bottom(0) x y
vwire m2 $vpr_x $drain_y $y
rect m2 [expr {$vpr_x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
via via2 $vpr_x $vpr_y
hwire m3 $vpr_y $vpr_x 9.0
lassign [term mfb G] x y
vwire m2 $x $y 21.0
set fb_pin [list $x 21.0]

# pd: feedback source, amplifier gate
lassign [term mfb S] x1 y1
lassign [term mamp G] x2 y2
via via2 $x1 [expr {$y1 - 0.15}] {0.2 0.7} {0.2 0.38}
set y1 [expr {$y1 - 0.15}]
vwire m3 $x1 $y1 $y2
via via2 $x2 $y2 {0.2 0.2}
rect m2 [expr {$x2 - 0.15}] [expr {$y2 - 0.1}] [expr {$x2 + 0.15}] [expr {$y2 + 0.45}]
hwire m3 $y2 $x2 $x1
set pd_pin [list $x1 $y2]

# supplies and bias gates to the global lines
lassign [term mfb D] x y
set y [expr {$y - 0.15}]
via via2 $x $y {0.2 0.7}
via via3 $x $y
vwire m4 $x $y [line_y vdd]
line_via3 vdd $x
set vdd_pin [list $x [line_y vdd]]
lassign [term mamp S] x y
ptap 2.3 13.4
hwire m1 13.4 $x 2.3 0.3
stack 2.3 13.4 1 4
lassign [term mt D] x y
via via2 $x 9.9 {0.2 0.38}
hwire m3 9.9 $x 2.3
via via3 2.3 9.9
vwire m4 2.3 9.9 [line_y vss]
line_via3 vss 2.3
set vss_pin [list 2.3 [line_y vss]]
lassign [term mt G] x y
via via2 $x $y {0.2 0.2}
rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.45}]
via via3 $x $y
hwire m4 $y $x [riser_x vref_pr]
set vref_pin [list $x $y]
lassign [term mi G] x y
via via2 $x $y {0.2 0.2}
via via3 $x $y
hwire m4 $y $x [riser_x vbp_pr]
set vbp_pin [list $x $y]
lassign [term mi S] x y
via via2 $x $y {0.2 0.2}
hwire m3 $y $x 3.65
lassign $vdd_pin vdd_x
via via3 $vdd_x $y
vwire m4 $vdd_x $y 12.4
keep_point vdd_foot $vdd_x $y
ntap $x -0.5
vwire m1 $x -0.5 $y 0.3

# PORTS
port_label pd m3 {*}$pd_pin
port_label vpr m3 9.0 $vpr_y
port_label fb m2 {*}$fb_pin
port_label vbp_pr m3 {*}$vbp_pin
port_label vref_pr m3 {*}$vref_pin
port_label vdd m3 {*}$vdd_pin
port_label vss m3 {*}$vss_pin
finish_cell photoreceptor
