// Self-checking testbench of the frame sequencer around the real-number column: counts, order, overlaps, edge spacing and I/Q.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 500.0;
  localparam int FRAMES = 3;
  localparam int FRAME_PERIODS = 202;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  `include "sequencer_lines.svh"
  int         failures = 0;

  sequencer dut (.*);

  // MODEL COLUMN
  // The sequencer drives the real-number column. Pixels 0 to 3 carry 1% at 0, 45, 90 and
  // 135 degrees and pixels 4 to 7 none, so each frame's I and Q must show the 45 degree
  // steps and nothing on the unmodulated pixels.
  localparam real TWO_PI = 6.283185307179586;
  real photocurrent [0:7];
  real out;
  real reading [8][4];

  column model (.photocurrent(photocurrent), .trk(trk), .shr(shr), .rst(rst), .sel(sel),
                .bsel(bsel), .col_rst(col_rst), .out(out));

  initial forever begin
    for (int p = 0; p < 8; p++)
      photocurrent[p] = 50.0e-9 * (1.0 + (p < 4 ? 0.01 * $cos(TWO_PI * 500.0e3 * $realtime * 1.0e-9
                                                                + p * TWO_PI / 8.0) : 0.0));
    #2;
  end

  // A reading is the column output at the end of its bucket select
  always @(posedge clk)
    for (int p = 0; p < 8; p++)
      for (int k = 0; k < 4; k++)
        if (sel[p] && bsel[k]) reading[p][k] = out;

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // OVERLAPS
  always @(trk, shr, bsel, sel, rst, col_rst) begin
    #1;
    // In reset every trk and shr is high at once
    if (rst_n && !(trk == 4'hf && shr == 4'hf)) begin
      if ((trk & shr) != 0) fail("trk and shr of one bucket high together");
      if ($countones(trk) > 1) fail("two tracks at once");
      if ($countones(shr) > 1) fail("two shares at once");
      if ($countones(bsel) > 1) fail("two bucket selects at once");
      if ($countones(sel) > 1) fail("two pixels selected at once");
      if (bsel != 0 && (trk != 0 || shr != 0 || rst)) fail("bucket select during reset or integrate");
      if (bsel != 0 && sel == 0) fail("bucket select with no pixel selected");
      if (col_rst && (trk != 0 || shr != 0 || rst)) fail("column reset during reset or integrate");
      if (col_rst && bsel != 0) fail("column reset while a bucket is selected");
    end
  end

  // A pixel joins its follower only while no bucket is on the bus, half a period after
  // the last bucket select fell, since coincident edges would share a bucket with the gate
  realtime bucket_released = 0;
  always @(negedge bsel[0] or negedge bsel[1] or negedge bsel[2] or negedge bsel[3]) bucket_released = $realtime;
  for (genvar p = 0; p < 8; p++) begin : g_pixel
    always @(posedge sel[p]) #1
      if (rst_n && (bsel != 0 || $realtime - 1 - bucket_released < PERIOD / 2 - 1))
        fail($sformatf("pixel %0d selected within half a period of a bucket select", p));
  end

  // RESET HELD THROUGH
  // Once every trk and shr is high in a reset, they stay so until rst falls
  logic all_closed = 1'b0;
  always @(trk, shr, rst) begin
    #1;
    if (rst && all_closed && !(trk == 4'hf && shr == 4'hf)) fail("a track or share opened during reset");
    all_closed = rst && trk == 4'hf && shr == 4'hf;
  end

  // HELD IN RESET
  always @(trk, shr, bsel, sel, rst, col_rst, rst_n) begin
    #1;
    if (!rst_n && $realtime > 0 && !(rst && trk == 4'hf && shr == 4'hf && sel == 0 && bsel == 0 && !col_rst))
      fail("pixels not held in reset while rst_n is low");
  end

  // EDGE SPACING
  // Every line stays at least half a period in each state, so that no delay line is needed.
  realtime last_edge[22];
  logic [21:0] lines, previous;
  assign lines = {col_rst, bsel, sel, rst, shr, trk};

  initial begin
    previous = '0;
    foreach (last_edge[i]) last_edge[i] = 0;
    forever begin
      @(lines);
      for (int i = 0; i < 22; i++) begin
        if (lines[i] !== previous[i]) begin
          if (rst_n && $realtime > 2 * PERIOD && $realtime - last_edge[i] < PERIOD / 2 - 1)
            fail($sformatf("line %0d changed %0.0f ns after its last edge", i, $realtime - last_edge[i]));
          last_edge[i] = $realtime;
        end
      end
      previous = lines;
    end
  end

  // COUNTS PER FRAME
  int tracks[4], shares[4], reads[8][4], frame = 0;
  int read_order[$];

  task automatic clear_counts();
    foreach (tracks[k]) begin
      tracks[k] = 0;
      shares[k] = 0;
    end
    foreach (reads[p, k]) reads[p][k] = 0;
    read_order.delete();
  endtask

  task automatic check_frame();
    for (int k = 0; k < 4; k++) begin
      if (tracks[k] != 32) fail($sformatf("frame %0d bucket %0d: %0d tracks", frame, k + 1, tracks[k]));
      if (shares[k] != 32) fail($sformatf("frame %0d bucket %0d: %0d shares", frame, k + 1, shares[k]));
    end
    for (int p = 0; p < 8; p++)
      for (int k = 0; k < 4; k++)
        if (reads[p][k] != 1) fail($sformatf("frame %0d pixel %0d bucket %0d read %0d times", frame, p, k + 1, reads[p][k]));
    if (read_order.size() == 32)
      for (int r = 0; r < 32; r++)
        if (read_order[r] != r) fail($sformatf("frame %0d read %0d out of order", frame, r));
    check_iq();
  endtask

  // I = V4 - V2 and Q = V3 - V1 in mV: the modulated pixels within 10% of each other and
  // 45 degrees apart within 5, the unmodulated ones under a tenth of them
  task automatic check_iq();
    real i_mv, q_mv, amplitude[8], phase[8], step, smallest, largest;
    for (int p = 0; p < 8; p++) begin
      i_mv = 1.0e3 * (reading[p][3] - reading[p][1]);
      q_mv = 1.0e3 * (reading[p][2] - reading[p][0]);
      amplitude[p] = $sqrt(i_mv * i_mv + q_mv * q_mv);
      phase[p] = $atan2(q_mv, i_mv) * 360.0 / TWO_PI;
    end
    smallest = amplitude[0];
    largest = amplitude[0];
    for (int p = 1; p < 4; p++) begin
      if (amplitude[p] < smallest) smallest = amplitude[p];
      if (amplitude[p] > largest) largest = amplitude[p];
      step = phase[p] - phase[0] - 45.0 * p;
      while (step > 180.0) step -= 360.0;
      while (step <= -180.0) step += 360.0;
      if (step > 5.0 || step < -5.0)
        fail($sformatf("frame %0d pixel %0d: phase step off by %0.1f degrees", frame, p, step));
    end
    if (smallest < 1.0) fail($sformatf("frame %0d: a modulated pixel reads %0.3f mV", frame, smallest));
    if (largest - smallest > 0.1 * largest) fail($sformatf("frame %0d: amplitudes %0.3f to %0.3f mV", frame, smallest, largest));
    for (int p = 4; p < 8; p++)
      if (amplitude[p] > 0.1 * smallest)
        fail($sformatf("frame %0d: unmodulated pixel %0d reads %0.3f mV", frame, p, amplitude[p]));
    $display("frame %0d: pixels 0 to 3 read %0.3f to %0.3f mV, phases %0.1f %0.1f %0.1f %0.1f deg",
             frame, smallest, largest, phase[0], phase[1], phase[2], phase[3]);
  endtask

  // The column reset takes the second half of the read's first period
  realtime column_reset = 0;
  always @(posedge col_rst) column_reset = $realtime;
  always @(negedge col_rst) if (rst_n && $realtime - column_reset != PERIOD / 2) fail("column reset not half a period long");

  for (genvar k = 0; k < 4; k++) begin : g_bucket
    realtime tracked = 0;
    always @(posedge trk[k]) #1 if (rst_n && $countones(trk) == 1) begin
      if (tracks[k] + tracks[(k + 3) % 4] > 0 && tracks[(k + 3) % 4] != tracks[k] + (k > 0))
        fail($sformatf("bucket %0d tracked out of turn", k + 1));
      tracks[k]++;
      tracked = $realtime;
    end
    // A bucket shares exactly two periods after it tracked
    always @(posedge shr[k]) #1 if (rst_n && $countones(shr) == 1) begin
      shares[k]++;
      if ($realtime - tracked != 2 * PERIOD)
        fail($sformatf("bucket %0d shared %0.0f ns after its track", k + 1, $realtime - tracked));
    end
    always @(posedge bsel[k]) begin
      int pixel;
      pixel = -1;
      for (int p = 0; p < 8; p++) if (sel[p]) pixel = p;
      if (pixel < 0) fail("bucket read with no pixel");
      else begin
        reads[pixel][k]++;
        read_order.push_back(pixel * 4 + k);
        if ($realtime - column_reset != PERIOD / 2) fail("bucket select rose other than half a period after the column reset");
      end
    end
  end

  // Bucket k samples at the end of quadrant k, in the second half of the period
  always @(posedge trk[0] or posedge shr[0]) if (rst_n && clk) fail("track or share rose on a clock rise");

  // FRAMES
  realtime reset_edge, release_edge;
  initial begin
    clear_counts();
    // Released 10 ns after a rising clock edge, as a rising-edge register would
    #(3.5 * PERIOD + 10) rst_n = 1'b1;
    release_edge = $realtime;
    @(posedge rst);
    reset_edge = $realtime;
    // The datasheet gives the second frame, the first valid one, as starting between one
    // frame and one frame and a period (101 to 101.5 us) after rst_n rises.
    if ($realtime - release_edge < FRAME_PERIODS * PERIOD || $realtime - release_edge > (FRAME_PERIODS + 1) * PERIOD)
      fail($sformatf("second frame started %0.0f ns after rst_n rose", $realtime - release_edge));
    clear_counts();
    repeat (FRAMES) begin
      @(posedge rst);
      if ($realtime - reset_edge != FRAME_PERIODS * PERIOD)
        fail($sformatf("frame lasted %0.0f ns", $realtime - reset_edge));
      reset_edge = $realtime;
      check_frame();
      frame++;
      clear_counts();
    end
    $display("frames = %0d", frame);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * FRAME_PERIODS * (FRAMES + 2));
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
