// Reset test of the frame sequencer: no output may stay unknown once reset is applied.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 500.0;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  `include "sequencer_lines.svh"
  int         unknown = 0;

  sequencer dut (.*);

  task automatic sample(input string when);
    logic [21:0] lines;
    lines = {col_rst, bsel, sel, rst, shr, trk};
    for (int i = 0; i < 22; i++)
      if (lines[i] === 1'bx || lines[i] === 1'bz) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t ns", i, when, $time);
      end
  endtask

  initial begin
    #(PERIOD / 3) rst_n = 1'b0;
    #1 sample("in reset, clock unknown");
    clk = 1'b0;
    repeat (2) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    sample("in reset, clock running");
    rst_n = 1'b1;
    repeat (500) begin
      #(PERIOD / 2) clk = ~clk;
      sample("after reset");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
