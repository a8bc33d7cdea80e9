// Real-number model of the eight-pixel column and its readout, driven by the sequencer's lines.
`timescale 1ns / 1ps

module column #(
    parameter real IDLE_V = 1.2,            // column output with no pixel selected
    `include "pixel_parameters.svh"
) (
    input  real        photocurrent [0:7],  // A, pixels 0 to 7
    input  logic [3:0] trk,
    input  logic [3:0] shr,
    input  logic       rst,
    input  logic [7:0] sel,
    input  logic [3:0] bsel,
    input  logic       col_rst,
    output real        out
);

  real level [0:7];

  for (genvar p = 0; p < 8; p++) begin : g_pixel
    pixel #(
        `include "pixel_overrides.svh"
    ) core (
        .photocurrent(photocurrent[p]),
        .trk         (trk),
        .shr         (shr),
        .rst         (rst),
        .sel         (sel[p]),
        .bsel        (bsel),
        .col_rst     (col_rst),
        .level       (level[p])
    );
  end

  // READOUT
  // The selected pixel's follower drives the column; with none selected the column
  // source pulls it up.
  assign out = sel[0] ? level[0] : sel[1] ? level[1] : sel[2] ? level[2] : sel[3] ? level[3] :
               sel[4] ? level[4] : sel[5] ? level[5] : sel[6] ? level[6] : sel[7] ? level[7] : IDLE_V;

endmodule
