// Frame sequencer of the lock-in column: reset, four-phase integrate and readout from the 2 MHz clock.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] trk,
    output logic [3:0] shr,
    output logic       rst,
    output logic [7:0] sel,
    output logic [3:0] bsel,
    output logic       col_rst
);

  // FRAME
  localparam int unsigned RESET_PERIODS = 8;
  localparam int unsigned INTEGRATE_PERIODS = 130;
  localparam int unsigned READ_PERIODS = 64;
  localparam int unsigned FRAME_PERIODS = RESET_PERIODS + INTEGRATE_PERIODS + READ_PERIODS;
  localparam int unsigned READ_START = RESET_PERIODS + INTEGRATE_PERIODS;
  localparam int unsigned CYCLES = 32;

  logic [7:0] period;
  logic [7:0] next_period;

  assign next_period = (period == FRAME_PERIODS - 1) ? 8'd0 : period + 8'd1;

  // Decoded lines of one period, from its index
  function automatic logic [3:0] track_of(input logic [7:0] index);
    logic [7:0] quadrant;
    track_of = '0;
    if (index >= RESET_PERIODS && index < RESET_PERIODS + 4 * CYCLES) begin
      quadrant = index - RESET_PERIODS;
      track_of[quadrant[1:0]] = 1'b1;
    end
  endfunction

  function automatic logic [3:0] share_of(input logic [7:0] index);
    logic [7:0] quadrant;
    logic [1:0] bucket;
    share_of = '0;
    if (index >= RESET_PERIODS + 2 && index < RESET_PERIODS + INTEGRATE_PERIODS) begin
      quadrant = index - RESET_PERIODS - 2;
      bucket = quadrant[1:0];
      if (quadrant < 4 * CYCLES) share_of[bucket] = 1'b1;
    end
  endfunction

  function automatic logic [3:0] read_bucket_of(input logic [7:0] index);
    logic [7:0] read;
    read_bucket_of = '0;
    if (index >= READ_START) begin
      read = index - READ_START;
      read_bucket_of[read[2:1]] = 1'b1;
    end
  endfunction

  function automatic logic [7:0] pixel_of(input logic [7:0] index);
    logic [7:0] read;
    pixel_of = '0;
    if (index >= READ_START) begin
      read = index - READ_START;
      pixel_of[read[5:3]] = 1'b1;
    end
  endfunction

  // RISING-EDGE LINES
  // While rst_n is low the pixels are held in reset (rst and every trk and shr high), so
  // the buckets follow vamp from power-up and the first frame starts settled.
  logic [3:0] track_rise, share_rise;
  logic [7:0] select_rise;
  logic       reset_rise, column_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period      <= FRAME_PERIODS - 1;
      track_rise  <= '0;
      share_rise  <= '0;
      reset_rise  <= 1'b1;
      column_rise <= 1'b0;
      select_rise <= '0;
      bsel        <= '0;
    end else begin
      period      <= next_period;
      track_rise  <= track_of(next_period);
      share_rise  <= share_of(next_period);
      reset_rise  <= next_period < RESET_PERIODS - 1;
      column_rise <= next_period >= READ_START && !next_period[0];
      select_rise <= pixel_of(next_period);
      bsel        <= next_period[0] ? read_bucket_of(next_period) : 4'b0000;
    end
  end

  // FALLING-EDGE LINES
  // A line that is high in the second half of a period is the AND of the period's
  // rising-edge copy and a falling-edge copy, so it rises at the middle of the period
  // and falls at its end with no glitch. The column reset and a pixel's select rise in
  // the middle of the read's first period, half a period after the last bucket select
  // fell, so that a pixel is never joined to its follower while one of its buckets is
  // on the bus.
  logic [3:0] track_fall, share_fall;
  logic [7:0] select_fall;
  logic       reset_fall, column_fall;
  logic       running;                      // the rising-edge side has left reset

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) running <= 1'b0;
    else        running <= 1'b1;
  end

  // The falling-edge copies hold their reset values until the rising-edge side has
  // clocked once after rst_n rose. Otherwise a falling edge between the release and the
  // first rising edge decodes the reset value of period, the last period of a frame, and
  // drops every trk and shr for a period in the middle of the reset.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_fall <= '0;
      share_fall <= '0;
      reset_fall  <= 1'b1;
      column_fall <= 1'b0;
      select_fall <= '0;
    end else if (running) begin
      track_fall <= track_of(period);
      share_fall <= share_of(period);
      reset_fall  <= period < RESET_PERIODS - 1;
      column_fall <= column_rise;
      select_fall <= select_rise;
    end
  end

  // OUTPUTS
  assign rst  = reset_rise;
  assign trk  = (track_rise & track_fall) | {4{reset_fall}};
  assign shr  = (share_rise & share_fall) | {4{reset_fall}};
  assign col_rst = column_rise & column_fall;
  assign sel  = select_rise & select_fall;

endmodule
