// Vector shell that lets ngspice run the sequencer through d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [1:0]  inputs,   // clk, rst_n
    output logic [21:0] outputs   // trk, shr, rst, sel, bsel, col_rst
);

  sequencer core (
      .clk    (inputs[0]),
      .rst_n  (inputs[1]),
      .trk    (outputs[3:0]),
      .shr    (outputs[7:4]),
      .rst    (outputs[8]),
      .sel    (outputs[16:9]),
      .bsel   (outputs[20:17]),
      .col_rst(outputs[21])
  );

endmodule
