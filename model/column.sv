// Real-number model of the eight-pixel column and its readout, driven by the sequencer's lines.
`timescale 1ns / 1ps

module column #(
    parameter real REFERENCE_A = 50.0e-9,
    parameter real PR_LEVEL_V = 0.434,
    parameter real PR_CONVERSION_V = 31.0e-3,
    parameter real PR_POLE_HZ = 2.4e6,
    parameter real STAGE_GAIN = 4.9,
    parameter real STAGE_POLE_HZ = 1.4e6,
    parameter real VCM_V = 0.533,
    parameter real ALPHA = 0.0625,
    parameter real TRACK_SETTLE = 0.87,
    parameter real FOLLOWER_GAIN = 0.98,
    parameter real FOLLOWER_OFFSET_V = 0.346,
    parameter real IDLE_V = 1.2,            // column output with no pixel selected
    parameter real STEP_NS = 2.0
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
        .REFERENCE_A      (REFERENCE_A),
        .PR_LEVEL_V       (PR_LEVEL_V),
        .PR_CONVERSION_V  (PR_CONVERSION_V),
        .PR_POLE_HZ       (PR_POLE_HZ),
        .STAGE_GAIN       (STAGE_GAIN),
        .STAGE_POLE_HZ    (STAGE_POLE_HZ),
        .VCM_V            (VCM_V),
        .ALPHA            (ALPHA),
        .TRACK_SETTLE     (TRACK_SETTLE),
        .FOLLOWER_GAIN    (FOLLOWER_GAIN),
        .FOLLOWER_OFFSET_V(FOLLOWER_OFFSET_V),
        .STEP_NS          (STEP_NS)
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
