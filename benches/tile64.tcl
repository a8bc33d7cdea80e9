#!/usr/bin/env tclsh
# N_eff of a 64-pixel tile: 64 front ends with mismatch as transistors, their gains
# carried through the real-number model of the pixel.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl lockin.tcl]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} { error "tile64: $name is not set" }
}
set work $env(SIGNOFF_DIR)
set iref [expr {[info exists env(SIGNOFF_IREF)] ? $env(SIGNOFF_IREF) : 5e-8}]
set columns 8
set rows 8

# FRONT-END DECKS
# One deck for each of the 64 pixels: its front end frozen as the noise bench freezes
# pixel 0 (reset open at the idle level, vamp tracking into one sampling capacitor), on a
# bias block that also carries seven front ends held in reset, as a column's lines do.
# More than one frozen front end in a deck lost the DC point under mismatch. Each deck
# takes the header with its own seed, so every pixel draws its own mismatch; the bias
# block then draws once for each pixel, where a column shares one.
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
set channel [open $env(SIGNOFF_HEADER)]
set header [read $channel]
close $channel
if {$seed > 0 && ![regexp {seed=\d+} $header]} { error "tile64: the header of a mismatch run has no seed" }

proc pixel_deck {pixel header rows iref} {
    global env root
    set deck [list "golockin-column: one front end at 500 kHz for the tile's N_eff" $header \
        ".include $env(SIGNOFF_NETLIST)" \
        ".param vdd=$env(SIGNOFF_VDD) iref=$iref ibias=100n" \
        ".include [file join $root benches idle_level.inc]" \
        "Vdd vdd 0 {vdd}" "Ibias vdd iref {ibias}" ".option rshunt=1e13" \
        "Xbias iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias" \
        "XWvcm vcm 0 cparasitic c=25f" "XWvref_pr vref_pr 0 cparasitic c=25f" \
        "XWvbp_pr vbp_pr 0 cparasitic c=25f" "XWvbn_ota vbn_ota 0 cparasitic c=25f"]
    for {set row 0} {$row < $rows} {incr row} {
        set reset [expr {$row == 0 ? "idle" : "vdd"}]
        set ac [expr {$row == 0 ? 1 : 0}]
        lappend deck "Iph$row pd$row 0 dc {iref} ac $ac" "Cpd$row pd$row 0 0.5p" \
            "Xpr$row pd$row vpr$row vpr$row vbp_pr vref_pr vdd 0 photoreceptor" \
            "Xgain$row vpr$row vamp$row vsum$row vsum$row vcm $reset vbn_ota vdd 0 gain_stage" \
            "XCs$row vamp$row 0 cap_cmim w=8.16u l=8.16u" \
            "XWvpr$row vpr$row 0 cparasitic c=26f" "XWvamp$row vamp$row 0 cparasitic c=13f" \
            "XWvsum$row vsum$row 0 cparasitic c=5f" "XWvsum_vpr$row vsum$row vpr$row cparasitic c=8f"
    }
    lappend deck ".nodeset v(vcm)={4*vdd/9} v(vamp0)={4*vdd/9} v(vsum0)={4*vdd/9}"

    # The AC run keeps no node voltages, so vamp's DC level comes from the OTA's output
    # device and tail, to show that the run found the post-reset DC point
    lappend deck ".control" "set num_threads=1" "ac lin 1 500k 500k" \
        "let gain = mag(v(vamp0))" "echo gain = \$&gain" \
        "let output = @n.xgain0.xota.xm2.nsg13_lv_nmos\[vds\]" \
        "let tail = @n.xgain0.xota.xm5.nsg13_lv_nmos\[vds\]" \
        "let offset = output + tail - 4 * $env(SIGNOFF_VDD) / 9" "echo offset = \$&offset" \
        ".endc" ".end"
    return [join $deck "\n"]
}

# TRANSISTOR RUNS
# Run by hand, ngspice needs the kit's init file for its compiled device models.
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
set gains {}
set retries 0
for {set pixel 0} {$pixel < $columns * $rows} {incr pixel} {
    set name pixel$pixel
    regsub {seed=\d+} $header "seed=[expr {1000 * $seed + $pixel}]" pixel_header
    set deck [pixel_deck $pixel $pixel_header $rows $iref]

    # A few mismatch draws lose the DC point at the idle level's 5 pA and find it at
    # 20 pA, which moves a gain by under 0.1%; the retry is counted and printed
    set found 0
    foreach idle {5p 20p} {
        set channel [open [file join $work $name.sp] w]
        puts $channel [string map [list ".option rshunt=1e13" ".option rshunt=1e13\n.param iidle=$idle"] $deck]
        close $channel
        if {[catch {exec env PDK=ihp-sg13g2 sh -c "cd [list $work] && ngspice -b $name.sp > $name.log 2>&1"} problem]} {
            error "tile64: ngspice failed on pixel $pixel: $problem"
        }
        set record [lockin::read_log [file join $work $name.log] {offset gain}]
        if {abs([dict get $record offset]) <= 0.03} {
            set found 1
            break
        }
        incr retries
    }
    if {!$found} { error "tile64: the front end of pixel $pixel is not at the post-reset operating point" }
    lappend gains [dict get $record gain]
}

# MODEL TILE
# Each front end's gain, against the tile's mean, scales its pixel's stage gain in the
# real-number model. The tile runs one frame at 1% depth under the sequencer, and each
# pixel's amplitude is read from its buckets as integrate ends. The other parameters are
# the model's typical values; in this linear model N_eff rests on the gains alone.
set mean [expr {[tcl::mathop::+ {*}$gains] / double([llength $gains])}]
set instances {}
for {set pixel 0} {$pixel < [llength $gains]} {incr pixel} {
    set scale [expr {[lindex $gains $pixel] / $mean}]
    append instances [format {
  pixel #(.GAIN_SCALE(%.9f)) core%d (.photocurrent(photocurrent), .trk(trk), .shr(shr), .rst(rst),
      .sel(1'b0), .bsel(4'b0000), .col_rst(1'b0), .level(level[%d]));} $scale $pixel $pixel]
}
set pixels [llength $gains]
set readings {}
for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    append readings [format {
      $display("b%d_1 = %%.9e\nb%d_2 = %%.9e\nb%d_3 = %%.9e\nb%d_4 = %%.9e", core%d.bucket[0], core%d.bucket[1], core%d.bucket[2], core%d.bucket[3]);} \
        $pixel $pixel $pixel $pixel $pixel $pixel $pixel $pixel]
}
set testbench [string map [list @INSTANCES@ $instances @READINGS@ $readings @PIXELS@ $pixels] {`timescale 1ns / 1ps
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

  always #2 photocurrent = ($realtime < MODULATION_START_NS) ? 50.0e-9 :
      50.0e-9 * (1.0 + 0.01 * $cos(TWO_PI * 500.0e3 * ($realtime - MODULATION_START_NS) * 1.0e-9));

  initial begin
    @(posedge rst_n);
    @(negedge rst);
    @(posedge sel[0]);
@READINGS@
    $finish;
  end
endmodule
}]
set channel [open [file join $work tile64_tb.sv] w]
puts $channel $testbench
close $channel
if {[catch {exec iverilog -g2012 -I [file join $root model] -o [file join $work tile64.vvp] [file join $root rtl sequencer.sv] \
        [file join $root model pixel.sv] [file join $work tile64_tb.sv] 2>@1} problem]} {
    error "tile64: iverilog failed on the model tile: $problem"
}
if {[catch {exec vvp -n [file join $work tile64.vvp] > [file join $work tile64.log] 2>@1} problem]} {
    error "tile64: the model tile failed: $problem"
}
set amplitudes {}
for {set pixel 0} {$pixel < $pixels} {incr pixel} {
    set names [lmap bucket {1 2 3 4} {format "b%d_%d" $pixel $bucket}]
    set record [lockin::read_log [file join $work tile64.log] $names]
    lappend amplitudes [lockin::amplitude [lockin::iq [lmap name $names {dict get $record $name}]]]
}

puts [format "neff_ratio = %.6g" [expr {[lockin::neff $amplitudes] / double([llength $amplitudes])}]]
puts [format "frontend_neff_ratio = %.6g" [expr {[lockin::neff $gains] / double([llength $gains])}]]
puts "idle_retries = $retries"
