# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

set env(LAYOUT_TOP) bias
source [file join [file dirname [info script]] common.tcl]

# HELPERS
# Metal2 pad on every head of a bar array; head(instance,bar,end) keeps its place, end 1
# being R1 (the top, or the right end once turned) and end 2 R2
proc bar_heads {instance count {turned 0}} {
    for {set bar 0} {$bar < $count} {incr bar} {
        foreach end {1 2} {
            lassign [term $instance R${end}_$bar] x y
            set ::head($instance,$bar,$end) [list $x $y]
            if {$turned} {
                rect m2 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
            } else {
                rect m2 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
            }
        }
    }
}

# Metal1 between neighbouring heads
proc link {first second} {
    lassign $first x1 y1
    lassign $second x2 y2
    if {$y1 == $y2} {
        rect m1 [expr {min($x1, $x2) - 0.23}] [expr {$y1 - 0.145}] [expr {max($x1, $x2) + 0.23}] [expr {$y1 + 0.145}]
    } else {
        rect m1 [expr {$x1 - 0.145}] [expr {min($y1, $y2) - 0.23}] [expr {$x1 + 0.145}] [expr {max($y1, $y2) + 0.23}]
    }
}

# Bars in series, in the order given, from end `entry` of the first; returns the head at
# which the chain leaves each bar
proc chain {instance bars entry} {
    set exits {}
    set end [expr {3 - $entry}]
    for {set index 0} {$index < [llength $bars]} {incr index} {
        set bar [lindex $bars $index]
        lappend exits $::head($instance,$bar,$end)
        if {$index + 1 < [llength $bars]} {
            link $::head($instance,$bar,$end) $::head($instance,[lindex $bars [expr {$index + 1}]],$end)
        }
        set end [expr {3 - $end}]
    }
    return $exits
}

# Via3 onto a 0.2 um Metal4 line, its pad no wider than the line
proc riser_via {x y} {
    via via3 $x $y {0.38 0.2} {0.2 0.38}
}

# FLOORPLAN
# From the bottom: the vcm divider, the device band with the fast divider under two
# device rows, and the filter band, capacitors in a column on the left and filter
# resistors on the right. The block sits under the pixel array, so the bias lines leave
# its top edge on Metal4 at the x of the pixel's bias risers, each between vss risers,
# and vdd and vss rise where the pixel's do.
set block_width 68.84          ;# the pixel's, the column pitch
set bar_w 0.5
set bar_pitch 0.98
array set vline {vref_pr 1.9 vcm 3.975 vbn_ota 6.8 vbp_pr 8.53 vss 50.24 vdd 50.7}
set shield_x {1.3 3.3 5.4 7.6 9.115}

set divider_x 2.81
set divider_y 0.6
set divider_bars 65            ;# 63 in series and a dummy at each end
set divider_l 228.57           ;# seven bars make a 1600 um unit

set fast_x 13.2
set fast_y 231.5
set fast_bars 11               ;# nine in series and a dummy at each end
set fast_l 40.0

set vss_y 243.0                ;# lower channel
set settle_y 243.6
set nrow_y 244.6
set track_pitch 0.6
set track_y 247.4              ;# middle channel, first track
set prow_y 252.9
set vdd_y 254.9                ;# upper channel
set ota_return_y 255.9

set filter_y 256.7
set cap_size 30.0
set cap_plate [expr {$cap_size + 1.2}]
set cap_gap 2.6
set cap_x 0.3
set filter_x 38.0
set filter_l(pr) 110.0         ;# 5 bars, 550 um
set filter_l(ref) 110.0
set filter_l(ota) 120.0        ;# 20 bars, 2400 um
set filter_gap 0.52            ;# keeps EXTBlock of neighbouring resistors apart
set filter_bars(pr) 5
set filter_bars(ref) 5
set filter_bars(ota) 20

set block_height [snap [expr {$filter_y + 4 * $cap_plate + 3 * $cap_gap + 0.3}]]

set index 0
foreach net {iref pr_diode vbp_col ref_diode cm_settle rst_n vbp_pr vbn_ota vref_pr} {
    set track($net) [snap [expr {$track_y + $index * $track_pitch}]]
    incr index
}

new_cell bias

# VCM DIVIDER
# Nine units of seven bars side by side, from vdd at the lower right head, tapped after
# five units. The two dummies are tied to vss at both heads, so LVS drops them.
device rcm rhigh $divider_x $divider_y w $bar_w l $divider_l nx $divider_bars bar 0 guard 0
bar_heads rcm $divider_bars
set order {}
for {set bar [expr {$divider_bars - 2}]} {$bar >= 1} {incr bar -1} {
    lappend order $bar
}
set exits [chain rcm $order 2]
set divider_vdd $head(rcm,[lindex $order 0],2)
set divider_vcm [lindex $exits 34]
set divider_vss [lindex $exits end]
set last [expr {$divider_bars - 1}]
link $divider_vss $head(rcm,0,1)
foreach bar [list 0 $last] {
    foreach end {1 2} {
        stack {*}$head(rcm,$bar,$end) 2 4
    }
}
lassign $head(rcm,$last,2) dummy_x dummy_bottom
vwire m4 $dummy_x $dummy_bottom $vss_y
riser_via $dummy_x $vss_y

# vdd foot
lassign $divider_vdd x y
stack $x $y 2 3
hwire m3 $y $vline(vdd) $x
riser_via $vline(vdd) $y
set vdd_bottom $y

# vcm tap
lassign $divider_vcm x y
via via2 $x $y
hwire m3 $y $vline(vcm) $x
riser_via $vline(vcm) $y
set vcm_bottom $y

# FAST DIVIDER
# Nine 40 um units one above the other, turned along the device rows, from cm_top at the
# right; vcm and cm_bot leave on the left
device rfast rhigh $fast_x $fast_y w $bar_w l $fast_l nx $fast_bars bar 0 guard 0
select cell rfast
rotate 90
select clear
bar_heads rfast $fast_bars 1
set order {}
for {set bar 1} {$bar <= $fast_bars - 2} {incr bar} {
    lappend order $bar
}
set exits [chain rfast $order 1]
set fast_top $head(rfast,1,1)
set fast_vcm [lindex $exits 4]
set fast_bottom [lindex $exits end]
set last [expr {$fast_bars - 1}]
foreach end {1 2} {
    foreach bar [list 0 $last] {
        stack {*}$head(rfast,$bar,$end) 2 4
    }
    lassign $head(rfast,$last,$end) x y
    vwire m4 $x $y $vss_y
    riser_via $x $vss_y
}

lassign $fast_vcm x y
via via2 $x $y
hwire m3 $y $vline(vcm) $x
riser_via $vline(vcm) $y

# DEVICES
# nMOS below, pMOS above in one well, and between the rows one Metal3 track a net. The
# reset switches and the local inverter sit on the left by the line risers.
# The drain of a larger device leaves towards its gate contact, whose Metal2 bar ends
# 0.2 um from the drain's, so its wire starts 0.1 um outward.
proc place_device {name generator x y w l gate} {
    set options [expr {$gate eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {$l < 0.2} {
        device $name $generator $x $y w $w l $l nf 1 {*}$options viasrc 0 viadrn 0 viagate 0
        set ::pins($name) [small_terms $name $gate]
    } else {
        device $name $generator $x $y w $w l $l nf 1 {*}$options
        lassign [term $name D] drain_x drain_y
        set ::pins($name) [dict create D [list [snap [expr {$drain_x - 0.1}]] $drain_y] S [term $name S] G [term $name G]]
    }
}
proc n_device {name x w l {gate n}} {
    place_device $name sg13_lv_nmos $x $::nrow_y $w $l $gate
}
proc p_device {name x w l} {
    place_device $name sg13_lv_pmos $x $::prow_y $w $l s
}
proc pin {name terminal} {
    return [dict get $::pins($name) $terminal]
}

# Metal2 from a terminal to a track
proc drop {name terminal y} {
    lassign [pin $name $terminal] x y0
    vwire m2 $x $y0 $y
    via via2 $x $y
    return $x
}

# Metal4 from a pMOS terminal down to a track. The stack sits `rise` up the terminal's
# stub, so that the stacks of a device's two terminals can be staggered.
proc climb_down {name terminal y {rise 0.52}} {
    lassign [pin $name $terminal] x y0
    set top [snap [expr {$y0 + $rise}]]
    stack $x $top 2 4
    vwire m4 $x $top $y
    riser_via $x $y
    return $x
}

n_device mcm_bot 10.8 0.3 0.13
n_device mcm_inv_n 12.6 0.15 0.13
n_device mby_ref_n 14.4 0.15 0.13 s
n_device mby_ota 16.2 0.15 0.13 s
n_device mby_pr_n 18.0 0.15 0.13 s
n_device mref 20.6 0.5 2.0
n_device mn_pr 23.8 0.5 2.0
n_device mn_col 27.0 0.5 4.0
n_device md_top 33.0 1.4 8.0
n_device md_bot 43.0 1.4 8.0

p_device mcm_inv_p 12.32 0.3 0.13
p_device mby_pr_p 13.765 0.15 0.13
p_device mp_pr 20.6 0.5 5.0
p_device mp_col 27.6 0.5 4.0
p_device mp_ref 33.6 0.5 4.0
p_device mcm_top 55.0 0.5 0.13

# sources
foreach name {mcm_bot mcm_inv_n mref mn_pr mn_col md_bot} {
    drop $name S $vss_y
}
foreach name {mcm_inv_p mp_pr mp_col mp_ref mcm_top} {
    drop $name S $vdd_y
}

# tracks
foreach {name terminal net} {
    mref D iref mref G iref mn_pr G iref mn_col G iref mby_ota D iref
    mn_pr D pr_diode mby_pr_n D pr_diode mp_pr D pr_diode mp_pr G pr_diode
    mn_col D vbp_col mp_col D vbp_col mp_col G vbp_col mp_ref G vbp_col
    md_top D ref_diode md_top G ref_diode mp_ref D ref_diode mby_ref_n D ref_diode
    mcm_bot G cm_settle
    mcm_inv_n G rst_n mcm_inv_p G rst_n mby_pr_p G rst_n mcm_top G rst_n
    mby_pr_n S vbp_pr mby_ota S vbn_ota mby_ref_n S vref_pr
} {
    lappend reach($net) [drop $name $terminal $track($net)]
}
lappend reach(pr_diode) [climb_down mby_pr_p D $track(pr_diode)]
lappend reach(vbp_pr) [climb_down mby_pr_p S $track(vbp_pr) 0.0]

# inverter output, down past its track to the switch gates below the rows
set settle_x [climb_down mcm_inv_p D $settle_y]
riser_via $settle_x $track(cm_settle)
lappend reach(cm_settle) $settle_x
foreach name {mby_ref_n mby_ota mby_pr_n mcm_inv_n} {
    lappend settle_x [drop $name [expr {$name eq "mcm_inv_n" ? "D" : "G"}] $settle_y]
}
hwire m3 $settle_y [tcl::mathfunc::min {*}$settle_x] [tcl::mathfunc::max {*}$settle_x]

# diode mid node
lassign [pin md_top S] x1 y
lassign [pin md_bot D] x2
hwire m2 $y $x1 $x2
lassign [pin md_bot G] x3 gate_y
set mid_y [snap [expr {$gate_y + 0.55}]]
vwire m2 $x2 $y $mid_y
hwire m2 $mid_y $x2 $x3
vwire m2 $x3 $gate_y $mid_y

# fast divider ends
lassign [pin mcm_bot D] x y
lassign $fast_bottom x2 y2
vwire m2 $x $y $y2
hwire m2 $y2 $x $x2
lassign $fast_top x y
stack $x $y 2 3
lassign [pin mcm_top D] x2 y2
set top_y [snap [expr {$y2 + 0.52}]]
stack $x2 $top_y 2 4
hwire m3 $y $x $x2
riser_via $x2 $y
vwire m4 $x2 $y $top_y

# bypass switches to the line risers
foreach net {vbp_pr vbn_ota vref_pr} {
    lappend reach($net) $vline($net)
    riser_via $vline($net) $track($net)
}

# wells and ties
rect nwell 10.3 [expr {$prow_y - 0.31}] 56.3 [expr {$vdd_y + 0.6}]
foreach x {19.0 26.6 32.6 40.0 44.0 47.0 54.0} {
    ntap $x $vdd_y
    stack $x $vdd_y 1 3
}
foreach x {19.6 32.4 42.2 56.0 60.0} {
    ptap $x $vss_y
    stack $x $vss_y 1 3
}

# FILTERS
# Straight bars joined in Metal1, from the diode end at the bottom; the 550 um resistors
# end at the top, the 2400 um one at the bottom
set x $filter_x
foreach line {pr ref ota} {
    device r$line rhigh $x $filter_y w $bar_w l $filter_l($line) nx $filter_bars($line) bar 0 guard 0
    bar_heads r$line $filter_bars($line)
    set bars {}
    for {set bar 0} {$bar < $filter_bars($line)} {incr bar} {
        lappend bars $bar
    }
    set filter_exit($line) [lindex [chain r$line $bars 2] end]
    set filter_entry($line) $head(r$line,0,2)
    set x [snap [expr {$x + $filter_bars($line) * $bar_pitch + $filter_gap}]]
}

# diode ends
foreach line {pr ref ota} net {pr_diode ref_diode iref} {
    lassign $filter_entry($line) x y
    stack $x $y 2 4
    vwire m4 $x $y $track($net)
    riser_via $x $track($net)
    lappend reach($net) $x
}

# line ends
lassign $filter_exit(pr) x y
via via2 $x $y
hwire m3 $y $vline(vbp_pr) $x
riser_via $vline(vbp_pr) $y
lassign $filter_exit(ref) x y
set y2 [snap [expr {$y + 0.8}]]
via via2 $x $y
vwire m3 $x $y $y2
hwire m3 $y2 $vline(vref_pr) $x
riser_via $vline(vref_pr) $y2
lassign $filter_exit(ota) x y
stack $x $y 2 3
vwire m3 $x $y $ota_return_y
hwire m3 $ota_return_y $vline(vbn_ota) $x
riser_via $vline(vbn_ota) $ota_return_y

# track spans
foreach net [array names track] {
    set ends $reach($net)
    hwire m3 $track($net) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# CAPACITORS
# vcm lowest, vbn_ota highest, each top plate dropping onto its riser in a channel. The
# vbp_pr capacitor's top plate is vdd, so its bottom plate sits on the vbp_pr riser.
set y $filter_y
foreach name {c_cm c_pr c_ref c_ota} {
    device $name cap_cmim $cap_x $y w $cap_size l $cap_size
    set cap_y($name) $y
    set y [snap [expr {$y + $cap_plate + $cap_gap}]]
}
set cap_right [expr {$cap_x + $cap_plate}]
set exit_offset 0.71
top_plate_exit $vline(vcm) [snap [expr {$cap_y(c_cm) + $cap_plate + $exit_offset}]] n 4
top_plate_exit $vline(vref_pr) [snap [expr {$cap_y(c_ref) - $exit_offset}]] s 4
top_plate_exit $vline(vbn_ota) [snap [expr {$cap_y(c_ota) - $exit_offset}]] s 4
set pr_mid [snap [expr {$cap_y(c_pr) + $cap_plate / 2.0}]]
set x [snap [expr {$cap_right + $exit_offset}]]
top_plate_exit $x $pr_mid e 3
hwire m3 $pr_mid $x $vline(vdd)
riser_via $vline(vdd) $pr_mid

# bottom plates
foreach offset {5.0 15.6 26.2} {
    via via4 $vline(vbp_pr) [snap [expr {$cap_y(c_pr) + $offset}]]
    foreach name {c_cm c_ref c_ota} {
        foreach x $shield_x {
            via via4 $x [snap [expr {$cap_y($name) + $offset}]]
        }
    }
}

# RISERS
set riser_top [snap [expr {$block_height - 0.1}]]
foreach net {vref_pr vbn_ota vbp_pr} {
    vwire m4 $vline($net) $track($net) $riser_top
}
vwire m4 $vline(vcm) $vcm_bottom $riser_top
vwire m4 $vline(vdd) $vdd_bottom $riser_top
vwire m4 $vline(vss) $vss_y $riser_top
foreach x $shield_x {
    set bottom [expr {$x == 3.3 ? $dummy_bottom : $vss_y}]   ;# the riser over the left dummy
    vwire m4 $x $bottom $riser_top
}
hwire m3 $vss_y [lindex $shield_x 0] $dummy_x
foreach x [concat $shield_x [list $vline(vss)]] {
    riser_via $x $vss_y
}
hwire m3 $vdd_y 10.3 56.3
riser_via $vline(vdd) $vdd_y

# PORTS
set label_y [snap [expr {$block_height - 0.2}]]
foreach net {vref_pr vcm vbn_ota vbp_pr vdd vss} {
    port_label $net m4 $vline($net) $label_y
}
port_label iref m3 [tcl::mathfunc::min {*}$reach(iref)] $track(iref)
port_label rst_n m3 [tcl::mathfunc::min {*}$reach(rst_n)] $track(rst_n)
port_label vbp_col m3 [tcl::mathfunc::max {*}$reach(vbp_col)] $track(vbp_col)

box values 0 0 ${block_width}um ${block_height}um
property FIXED_BBOX [box values]
write_top bias
quit -noprompt
