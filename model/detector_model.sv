// Sense amplifier and retime: decision on the reference edge, bb_now after the latency, bb on the falling edge
`timescale 1ps/1fs
module detector_model (
  input  logic clk,
  input  logic fb,
  output logic bb_now,
  output logic bb,
  output real  error_ps
);
  import model_pkg::*;

  // offset: fb may rise this long after the clock edge and still read as early
  real offset, aperture, latency, fb_rise, settle, decide_at;
  int seed;
  logic decision;

  initial begin
    offset = need("det_offset_ps");
    aperture = need("det_aperture_ps");
    latency = need("det_latency_ps");
    seed = need_int("seed");
    settle = offset + 0.5 * aperture;
    if (settle < 0.0) settle = 0.0;
    if (latency < settle) $fatal(1, "detector latency %g ps is shorter than its aperture window", latency);
    fb_rise = -1e12;
    bb_now = 1'b0;
    bb = 1'b0;
    error_ps = 0.0;
  end

  always @(posedge fb) fb_rise = $realtime;

  // bb = 1 when fb rose before the reference edge: the DCO is early.
  // Inside the aperture the latch resolves at random, from the fixed seed.
  always @(posedge clk) begin
    decide_at = $realtime + offset;
    #(settle);
    error_ps = decide_at - fb_rise;
    if (fb && error_ps > 0.5 * aperture) decision = 1'b1;
    else if (fb && error_ps >= -0.5 * aperture) decision = 1'(($urandom(seed) >> 7) & 1);
    else decision = 1'b0;
    seed = seed + 1;
    bb_now <= #(latency - settle) decision;
  end

  always @(negedge clk) bb <= bb_now;
endmodule
