// Feedback divider, modulus 8 + p, retimed by a DCO flop
`timescale 1ps/1fs
module divider_model (
  input  logic       in,
  input  logic [2:0] p,
  input  logic       sync,
  output logic       fb,
  output logic       fb_b
);
  import model_pkg::*;

  real clk_to_q;
  int count, modulus;
  logic restarting;
  initial begin
    clk_to_q = need("t_cq_ps");
    count = 0;
    modulus = 8;
    restarting = 1'b1;
    fb = 1'b0;
  end

  // sync holds the cells cleared; the first edge after its release starts a whole cycle,
  // with the modulus that p gives at that edge, so fb rises 8 + p edges after the release.
  always @(posedge in or posedge sync)
    if (sync) begin
      count <= 0;
      restarting <= 1'b1;
      fb <= #(clk_to_q) 1'b0;
    end else if (restarting) begin
      restarting <= 1'b0;
      modulus <= 8 + int'(p);
      count <= 1;
    end else if (count + 1 >= modulus) begin
      count <= 0;
      modulus <= 8 + int'(p);
      fb <= #(clk_to_q) 1'b1;
    end else begin
      count <= count + 1;
      if (count + 1 == modulus / 2) fb <= #(clk_to_q) 1'b0;
    end

  assign fb_b = ~fb;
endmodule
