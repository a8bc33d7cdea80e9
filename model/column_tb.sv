// Testbench of the column model: the sequencer runs it through a first frame, an unmodulated frame and a modulated one.
`timescale 1ns / 1ps

module column_tb #(
    parameter real IDLE_V = 1.2,
    parameter real DEPTH = 0.01,
    parameter real PHASE_DEG = 0.0,         // modulation phase of pixel 0
    parameter real PHASE_STEP_DEG = 0.0,    // added for each further pixel
    `include "pixel_parameters.svh"
);

  localparam real PERIOD_NS = 500.0;
  localparam real MODULATION_HZ = 500.0e3;
  localparam int FRAME_PERIODS = 202;
  localparam int RESET_PERIODS = 8;
  localparam real START_NS = 10250.0;     // first period of frame 0, on a rising clock edge
  localparam real MODULATION_START_NS = START_NS + (2 * FRAME_PERIODS + RESET_PERIODS) * PERIOD_NS;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  `include "sequencer_lines.svh"
  real        photocurrent [0:7];
  real        out;

  sequencer lines (.*);

  column #(
      .IDLE_V           (IDLE_V),
      `include "pixel_overrides.svh"
  ) dut (.*);

  // CLOCK AND RESET
  always #(PERIOD_NS / 2) clk = ~clk;
  initial #(START_NS - PERIOD_NS / 2) rst_n = 1'b1;

  // PHOTOCURRENTS
  initial begin
    forever begin
      for (int p = 0; p < 8; p++) begin
        if ($realtime < MODULATION_START_NS) begin
          photocurrent[p] = REFERENCE_A;
        end else begin
          photocurrent[p] = REFERENCE_A * (1.0 + DEPTH * $cos(TWO_PI * MODULATION_HZ * ($realtime - MODULATION_START_NS) * 1.0e-9
                                                          + (PHASE_DEG + p * PHASE_STEP_DEG) * TWO_PI / 360.0));
        end
      end
      #(STEP_NS);
    end
  end

  // READINGS
  // A reading is the column output at the end of its bucket select, taken at the clock
  // edge that ends it and before the sequencer's lines move. Frame 0 prints as z, frame 1
  // as u and frame 2 as m.
  int frame = -1;
  always @(negedge rst) if (rst_n) frame++;

  always @(posedge clk) begin
    for (int p = 0; p < 8; p++) begin
      for (int k = 0; k < 4; k++) begin
        if (sel[p] && bsel[k]) begin
          $display("%s%0d_%0d = %.9e", frame == 0 ? "z" : frame == 1 ? "u" : "m", p, k + 1, out);
          if (frame == 2 && p == 7 && k == 3) $finish;
        end
      end
    end
  end

endmodule
