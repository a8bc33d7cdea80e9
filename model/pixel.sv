// Real-number model of one pixel: photoreceptor, gain stage, four buckets and follower.
`timescale 1ns / 1ps

module pixel #(
    // PHOTORECEPTOR
    parameter real REFERENCE_A = 50.0e-9,   // photocurrent at which vpr sits at PR_LEVEL_V
    parameter real PR_LEVEL_V = 0.434,
    parameter real PR_CONVERSION_V = 31.0e-3,  // vpr change per e-fold of photocurrent, below the pole
    parameter real PR_POLE_HZ = 2.4e6,

    // GAIN STAGE
    parameter real STAGE_GAIN = 4.9,        // closed-loop magnitude, finite loop gain included
    parameter real STAGE_POLE_HZ = 1.4e6,
    parameter real GAIN_SCALE = 1.0,        // this pixel's gain against the nominal
    parameter real VCM_V = 0.533,

    // DEMODULATOR
    parameter real ALPHA = 0.0625,          // Cs / (Cs + Ci), charge sharing at each share
    parameter real TRACK_SETTLE = 0.87,     // share of a step on Cs that one track removes
    parameter real TRACK_NS = 250.0,
    parameter real ALPHA_SCALE_1 = 1.0,     // this pixel's bucket 1 against the nominal
    parameter real ALPHA_SCALE_2 = 1.0,
    parameter real ALPHA_SCALE_3 = 1.0,
    parameter real ALPHA_SCALE_4 = 1.0,
    parameter real TRACK_SCALE_1 = 1.0,     // this pixel's bucket 1 against the nominal
    parameter real TRACK_SCALE_2 = 1.0,
    parameter real TRACK_SCALE_3 = 1.0,
    parameter real TRACK_SCALE_4 = 1.0,

    // FOLLOWER
    parameter real FOLLOWER_GAIN = 0.98,    // bucket to column output
    parameter real FOLLOWER_OFFSET_V = 0.346,  // output less bucket, bucket at vcm
    parameter real OFFSET_V = 0.0,          // this pixel's follower offset against the nominal
    parameter real FOLLOWER_SCALE = 1.0,    // this pixel's follower gain against the nominal

    parameter real STEP_NS = 2.0
) (
    input  real        photocurrent,  // A
    input  logic [3:0] trk,
    input  logic [3:0] shr,
    input  logic       rst,
    input  logic       sel,
    input  logic [3:0] bsel,
    input  logic       col_rst,
    output real        level          // follower output onto the column while sel is high
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real PR_TAU_NS = 1.0e9 / (TWO_PI * PR_POLE_HZ);
  localparam real STAGE_TAU_NS = 1.0e9 / (TWO_PI * STAGE_POLE_HZ);

  real        vpr;               // photoreceptor output
  real        vpr_settled;       // vpr that the present photocurrent settles to
  real        vpr_held;          // vpr at the end of the last reset
  real        stage;             // vpr - vpr_held through the stage's pole
  real        vamp;
  real        sample [4];        // Cs of each bucket
  real        bucket [4];        // Ci of each bucket
  real        step_left [4];     // what Cs still holds away from vamp while tracking
  real        gate;              // follower gate
  real        alpha [4];         // each bucket's charge sharing
  real        track_tau [4];     // each bucket's decay of the step left on Cs, ns
  realtime    updated;
  bit         started;           // state starts at the first photocurrent, settled
  logic [3:0] trk_held, shr_held;
  logic       rst_held;

  function automatic real alpha_scale(input int k);
    case (k)
      0: return ALPHA_SCALE_1;
      1: return ALPHA_SCALE_2;
      2: return ALPHA_SCALE_3;
      default: return ALPHA_SCALE_4;
    endcase
  endfunction

  function automatic real track_scale(input int k);
    case (k)
      0: return TRACK_SCALE_1;
      1: return TRACK_SCALE_2;
      2: return TRACK_SCALE_3;
      default: return TRACK_SCALE_4;
    endcase
  endfunction

  // The OTA takes back the charge that Cs brings to vamp with the loop's slow tail, so the
  // step left on Cs when a track starts decays over the track and part of it is sampled.
  function automatic real tau_of(input real settle);
    return (settle < 1.0) ? -TRACK_NS / $ln(1.0 - settle) : 1.0e-3;
  endfunction

  // First-order response over dt to an input that ramps from start to finish
  function automatic real respond(input real state, input real start, input real finish,
                                  input real dt, input real tau);
    real decay, lag;
    decay = $exp(-dt / tau);
    lag = (finish - start) * tau / dt;
    return finish - lag + (state - start + lag) * decay;
  endfunction

  // Brings the state up to the present time with the lines as they were, then takes the
  // edges that have just come.
  task automatic advance();
    real dt, target, vpr_next;
    if (!(photocurrent > 0.0)) begin
      if ($realtime > 0) $fatal(1, "%m: photocurrent %g A is not positive", photocurrent);
      return;
    end
    target = PR_LEVEL_V + PR_CONVERSION_V * $ln(photocurrent / REFERENCE_A);
    if (!started) begin
      started = 1'b1;
      vpr = target;
      vpr_settled = target;
      vpr_held = target;
      stage = 0.0;
      vamp = VCM_V;
      for (int k = 0; k < 4; k++) begin
        sample[k] = VCM_V;
        bucket[k] = VCM_V;
        step_left[k] = 0.0;
        alpha[k] = ALPHA * alpha_scale(k);
        track_tau[k] = tau_of(TRACK_SETTLE * track_scale(k));
      end
      gate = VCM_V;
      {trk_held, shr_held, rst_held} = '0;
      updated = $realtime;
    end
    dt = $realtime - updated;
    updated = $realtime;

    if (dt > 0.0) begin
      // PHOTORECEPTOR
      vpr_next = respond(vpr, vpr_settled, target, dt, PR_TAU_NS);

      // GAIN STAGE
      if (rst_held) begin
        vpr_held = vpr_next;
        stage = 0.0;
      end else begin
        stage = respond(stage, vpr - vpr_held, vpr_next - vpr_held, dt, STAGE_TAU_NS);
      end
      vpr = vpr_next;
      vamp = VCM_V - STAGE_GAIN * GAIN_SCALE * stage;

      // BUCKETS
      // In reset both switches of a bucket are closed and Ci follows vamp.
      for (int k = 0; k < 4; k++) begin
        if (trk_held[k] && shr_held[k]) begin
          sample[k] = vamp;
          bucket[k] = vamp;
        end else if (trk_held[k]) begin
          step_left[k] = step_left[k] * $exp(-dt / track_tau[k]);
          sample[k] = vamp + step_left[k];
        end
      end
    end
    vpr_settled = target;

    // EDGES
    for (int k = 0; k < 4; k++) begin
      if (trk[k] && !trk_held[k]) step_left[k] = sample[k] - vamp;
      if (shr[k] && !shr_held[k] && !trk[k]) begin
        bucket[k] = bucket[k] + alpha[k] * (sample[k] - bucket[k]);
        sample[k] = bucket[k];
      end
    end
    {trk_held, shr_held, rst_held} = {trk, shr, rst};

    // FOLLOWER
    // The gate of a pixel that is not selected keeps its charge, and the column reset
    // sets it to vcm.
    if (sel) begin
      if (col_rst) gate = VCM_V;
      for (int k = 0; k < 4; k++) if (bsel[k]) gate = bucket[k];
    end
    level = VCM_V + FOLLOWER_OFFSET_V + OFFSET_V + FOLLOWER_GAIN * FOLLOWER_SCALE * (gate - VCM_V);
  endtask

  always #(STEP_NS) advance();
  always @(photocurrent, trk, shr, rst, sel, bsel, col_rst) advance();

endmodule
