#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl lockin.tcl]
source [file join $root benches model.tcl]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} { error "tile64: $name is not set" }
}
set work $env(SIGNOFF_DIR)
set channel [open $env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
foreach cell {photoreceptor ota gain_stage demodulator follower readout bias} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist]} {
        error "tile64: $env(SIGNOFF_NETLIST) has no subcircuit $cell, which the bench's cell list must name"
    }
}
set iref [expr {[info exists env(SIGNOFF_IREF)] ? $env(SIGNOFF_IREF) : 5e-8}]
set columns 8
set rows 8

# FRONT-END DECKS
# One deck for each of the 64 pixels: its front end in integrate with vamp tracking into
# one sampling capacitor, on a bias block that also carries seven front ends held in
# reset, as a column's lines do. Each deck takes the header with its own seed, so every
# pixel draws its own mismatch; the bias block then draws once for each pixel, where a
# column shares one.
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
set channel [open $env(SIGNOFF_HEADER)]
set header [read $channel]
close $channel
if {$seed > 0 && ![regexp {seed=\d+} $header]} { error "tile64: the header of a mismatch run has no seed" }

# The measured front end's reset and common-mode sample are open, as in integrate, and two
# 1 GH inductors close them for the operating point alone: across the reset switch, and
# from vcm to the OTA's held + input. That is the DC point that a reset leaves, whatever
# each switch draws. With the gates at the open-switch level of idle_level.inc instead, a
# switch that drew 100 mV above the level's replica was left at hundreds of GOhm, and
# picoamperes moved vamp or the hold by tens of mV. At 500 kHz an inductor is 3e15 Ohm.
proc pixel_deck {header rows iref} {
    global env
    set deck [list "golockin-column: one front end at 500 kHz for the tile's N_eff" $header \
        ".include $env(SIGNOFF_NETLIST)" \
        ".param vdd=$env(SIGNOFF_VDD) iref=$iref ibias=50n" \
        "Vdd vdd 0 {vdd}" "Voff off 0 0" "Ibias vdd iref {ibias}" ".option rshunt=1e13" \
        "Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias" \
        "XWvcm vcm 0 cparasitic c=25f" "XWvref_pr vref_pr 0 cparasitic c=25f" \
        "XWvbp_pr vbp_pr 0 cparasitic c=25f" "XWvbn_ota vbn_ota 0 cparasitic c=25f"]
    for {set row 0} {$row < $rows} {incr row} {
        set reset [expr {$row == 0 ? "off" : "vdd"}]
        set ac [expr {$row == 0 ? 1 : 0}]
        lappend deck "Iph$row pd$row 0 dc {iref} ac $ac" "Cpd$row pd$row 0 0.5p" \
            "Xpr$row pd$row vpr$row vpr$row vbp_pr vref_pr vdd 0 photoreceptor" \
            "Xgain$row vpr$row vamp$row vsum$row vsum$row vcm $reset vbn_ota vdd 0 gain_stage" \
            "XCs$row vamp$row 0 cap_cmim w=8.16u l=8.16u" \
            "XWvpr$row vpr$row 0 cparasitic c=26f" "XWvamp$row vamp$row 0 cparasitic c=13f" \
            "XWvsum$row vsum$row 0 cparasitic c=5f" "XWvsum_vpr$row vsum$row vpr$row cparasitic c=8f"
    }
    lappend deck "Lreset vamp0 vsum0 1G" "Lhold vcm xgain0.vplus 1G" \
        ".nodeset v(vcm)={4*vdd/9} v(vamp0)={4*vdd/9} v(vsum0)={4*vdd/9}"

    # The + input is read through the OTA's input device and tail: at vcm, it shows that
    # the hold inductor reached the node inside the gain stage.
    lappend deck ".control" "set num_threads=1" "op" \
        "let offset = v(vamp0) - 4 * $env(SIGNOFF_VDD) / 9" "echo offset = \$&offset" \
        "let hold_error = @n.xgain0.xota.xm1.nsg13_lv_nmos\[vgs\] + @n.xgain0.xota.xm5.nsg13_lv_nmos\[vds\] - v(vcm)" \
        "echo hold_error = \$&hold_error" \
        "ac lin 1 500k 500k" "let gain = mag(v(vamp0))" "echo gain = \$&gain" \
        ".endc" ".end"
    return [join $deck "\n"]
}

# BUCKET DECKS
# A second deck for each pixel, benches/model_tile_buckets.sp, with its own seed (the
# front end's plus 500): a front end that leaves reset and drives the demodulator, and
# the follower with the readout. It gives each bucket's tracking and charge sharing, with
# the part of the switches' charge that moves with the level, and the follower's gain.
# Its front end draws apart from the AC deck's, so the part of the tracking that the OTA
# sets is not tied to that pixel's stage gain. The rest of the switches' charge is a
# fixed offset for each bucket, the same in a modulated and an unmodulated frame, so it
# moves no gain and the model leaves it out.
set bucket_names {follower_gain vcm_p vcm_n}
foreach polarity {p n} {
    foreach bucket {1 2 3 4} {
        foreach reading {vamp track_start track_end share_start bucket_start bucket_end} {
            lappend bucket_names ${reading}_${bucket}_$polarity
        }
    }
}

# Each bucket's tracking and charge sharing, from the same bucket's readings in the run
# at each polarity
proc bucket_figures {record} {
    set settles {}
    set alphas {}
    foreach bucket {1 2 3 4} {
        set track {}
        set share {}
        foreach polarity {p n} {
            foreach name {vamp track_start track_end} {
                lappend track [dict get $record ${name}_${bucket}_$polarity]
            }
            foreach name {share_start bucket_start bucket_end} {
                lappend share [dict get $record ${name}_${bucket}_$polarity]
            }
        }
        lappend settles [model::track_settle {*}$track]
        lappend alphas [model::alpha {*}$share]
    }
    list $settles $alphas
}

# One deck in the work folder, stopped on a failed run or an operating point that fell
# back to a transient one
proc run_deck {work name what} {
    if {[catch {exec env PDK=ihp-sg13g2 sh -c "cd [list $work] && ngspice -b $name.sp > $name.log 2>&1"} problem]} {
        error "tile64: ngspice failed on $what: $problem"
    }
    model::check_log [file join $work $name.log]
    set channel [open [file join $work $name.log]]
    set text [read $channel]
    close $channel
    if {[string match "*Transient op started*" $text]} {
        error "tile64: the operating point of $what fell back to a transient one"
    }
}

# TRANSISTOR RUNS
# Run by hand, ngspice needs the kit's init file for its compiled device models.
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
set gains {}
set settles {}
set alphas {}
set followers {}
for {set pixel 0} {$pixel < $columns * $rows} {incr pixel} {
    set name pixel$pixel
    regsub {seed=\d+} $header "seed=[expr {1000 * $seed + $pixel}]" pixel_header
    set channel [open [file join $work $name.sp] w]
    puts $channel [pixel_deck $pixel_header $rows $iref]
    close $channel
    run_deck $work $name "the front end of pixel $pixel"
    set record [lockin::read_log [file join $work $name.log] {offset hold_error gain}]
    if {abs([dict get $record hold_error]) > 1e-3} {
        error "tile64: the OTA's + input of pixel $pixel is not at vcm, so the hold inductor missed the node"
    }
    if {abs([dict get $record offset]) > 0.03} {
        error "tile64: the front end of pixel $pixel is not at the post-reset operating point"
    }
    lappend gains [dict get $record gain]

    # BUCKETS AND FOLLOWER
    set name buckets$pixel
    regsub {seed=\d+} $header "seed=[expr {1000 * $seed + 500 + $pixel}]" bucket_header
    set channel [open [file join $work $name.header.spice] w]
    puts $channel $bucket_header
    close $channel
    model::write_deck model_tile_buckets.sp [file join $work $name.sp] \
        [list @HEADER@ [file join $work $name.header.spice] @NETLIST@ $env(SIGNOFF_NETLIST) @IREF@ $iref]
    run_deck $work $name "the buckets of pixel $pixel"
    set record [lockin::read_log [file join $work $name.log] $bucket_names]
    foreach polarity {p n} {
        foreach bucket {1 2 3 4} {
            if {abs([dict get $record vamp_${bucket}_$polarity] - [dict get $record vcm_$polarity]) > 0.03} {
                error "tile64: vamp of pixel $pixel is not at vcm as bucket $bucket tracks"
            }
        }
    }
    lassign [bucket_figures $record] pixel_settles pixel_alphas
    lappend settles $pixel_settles
    lappend alphas $pixel_alphas
    lappend followers [dict get $record follower_gain]
}

# MODEL TILE
# Each pixel's figures, against the tile's mean of the same figure (of the same bucket),
# scale the model's typical values: the front end's gain scales the stage gain, and the
# bucket run scales each bucket's tracking and charge sharing and the follower's gain.
# The model takes a 10 ns step, which read the same N_eff as 2 ns. The tile is
# eight columns of eight pixels (pixel p in column p / 8 and row p % 8) under one
# sequencer. It runs one frame at 1% depth from the first integrated quadrant, and each
# pixel's four readings are its level at the end of its bucket selects. With no offsets
# in the model, the unmodulated frame reads the same in every bucket, so the amplitude of
# the one frame is the pixel's gain.
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma_ratio {values} {
    set average [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $average) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1)) / $average}
}

set pixels [llength $gains]
set gain_mean [mean $gains]
set follower_mean [mean $followers]
foreach bucket {0 1 2 3} {
    lappend settle_means [mean [lmap values $settles {lindex $values $bucket}]]
    lappend alpha_means [mean [lmap values $alphas {lindex $values $bucket}]]
}
set track_scales {}
set alpha_scales {}
set instances {}
for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    set overrides [list [format ".GAIN_SCALE(%.9f)" [expr {[lindex $gains $pixel] / $gain_mean}]] \
                        [format ".FOLLOWER_SCALE(%.9f)" [expr {[lindex $followers $pixel] / $follower_mean}]]]
    foreach bucket {0 1 2 3} {
        set track [expr {[lindex $settles $pixel $bucket] / [lindex $settle_means $bucket]}]
        set alpha [expr {[lindex $alphas $pixel $bucket] / [lindex $alpha_means $bucket]}]
        lappend track_scales $track
        lappend alpha_scales $alpha
        lappend overrides [format ".TRACK_SCALE_%d(%.9f)" [expr {$bucket + 1}] $track] \
                          [format ".ALPHA_SCALE_%d(%.9f)" [expr {$bucket + 1}] $alpha]
    }
    lappend overrides ".STEP_NS(10.0)"
    append instances [format {
  pixel #(%s)
      core%d (.photocurrent(photocurrent), .trk(trk), .shr(shr), .rst(rst), .sel(sel[%d]), .bsel(bsel),
      .col_rst(col_rst), .level(level[%d]));} [join $overrides ", "] $pixel [expr {$pixel % 8}] $pixel]
}
set testbench [string map [list @INSTANCES@ $instances @PIXELS@ $pixels] {`timescale 1ns / 1ps
// Generated by benches/tile64.tcl for one run: the 64-pixel model tile.
module tile64_tb;
  localparam real PERIOD_NS = 500.0;
  localparam real START_NS = 10250.0;
  localparam real MODULATION_START_NS = START_NS + 8 * PERIOD_NS;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  `include "sequencer_lines.svh"
  real        photocurrent = 50.0e-9;
  real        level [@PIXELS@];

  sequencer lines (.*);
@INSTANCES@

  always #(PERIOD_NS / 2) clk = ~clk;
  initial #(START_NS - PERIOD_NS / 2) rst_n = 1'b1;

  always #10 photocurrent = ($realtime < MODULATION_START_NS) ? 50.0e-9 :
      50.0e-9 * (1.0 + 0.01 * $cos(TWO_PI * 500.0e3 * ($realtime - MODULATION_START_NS) * 1.0e-9));

  // A reading is taken at the clock edge that ends its bucket select, before the
  // sequencer's lines move, as in column_tb
  always @(posedge clk) begin
    for (int row = 0; row < 8; row++) begin
      for (int k = 0; k < 4; k++) begin
        if (sel[row] && bsel[k]) begin
          for (int column = 0; column < 8; column++) begin
            $display("v%0d_%0d = %.9e", column * 8 + row, k + 1, level[column * 8 + row]);
          end
          if (row == 7 && k == 3) $finish;
        end
      end
    end
  end
endmodule
}]
set channel [open [file join $work tile64_tb.sv] w]
puts $channel $testbench
close $channel
if {[catch {exec iverilog -g2012 -Wall -I [file join $root model] -o [file join $work tile64.vvp] [file join $root rtl sequencer.sv] \
        [file join $root model pixel.sv] [file join $work tile64_tb.sv] 2>@1} problem]} {
    error "tile64: iverilog failed on the model tile: $problem"
}
if {[catch {exec vvp -n [file join $work tile64.vvp] > [file join $work tile64.log] 2>@1} problem]} {
    error "tile64: the model tile failed: $problem"
}
set names [concat {*}[lmap pixel [lsearch -all $gains *] {lockin::bucket_names $pixel}]]
set record [lockin::read_log [file join $work tile64.log] $names]
set amplitudes [lmap pixel [lsearch -all $gains *] {lockin::amplitude [lockin::iq [lockin::readings $record $pixel]]}]

# FIGURES
# The sigmas are sample standard deviations over the mean, as in the pixel bench's
# gain_sigma row: of the 64 amplitudes, of the front ends' gains, and of the 256 buckets'
# tracking and charge sharing and the 64 followers' gains against their means.
puts [format "neff_ratio = %.6g" [expr {[lockin::neff $amplitudes] / double($pixels)}]]
puts [format "gain_sigma = %.6g" [sigma_ratio $amplitudes]]
puts [format "frontend_neff_ratio = %.6g" [expr {[lockin::neff $gains] / double($pixels)}]]
puts [format "frontend_sigma = %.6g" [sigma_ratio $gains]]
puts [format "track_sigma = %.6g" [sigma_ratio $track_scales]]
puts [format "alpha_sigma = %.6g" [sigma_ratio $alpha_scales]]
puts [format "follower_sigma = %.6g" [sigma_ratio $followers]]
