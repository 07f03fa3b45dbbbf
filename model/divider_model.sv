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
  int count, modulus, lead;
  logic restarting, armed;
  initial begin
    clk_to_q = need("t_cq_ps");
    count = 0;
    modulus = 8;
    lead = 0;
    restarting = 1'b1;
    armed = 1'b0;
    fb = 1'b1;
  end

  // fb rests high while sync holds the cells. The clock gate opens on the first falling edge that
  // sees sync low, and fb first rises on the (8 + p)-th rising edge after it, as the counters bench
  // holds the transistor divider to (rows divider_restart_early and divider_restart_late). From then
  // on it rises every 8 + p edges, with the modulus that p gives at each rise.
  always @(negedge in or posedge sync)
    if (sync) armed <= 1'b0;
    else      armed <= 1'b1;

  always @(posedge in or posedge sync)
    if (sync) begin
      count <= 0;
      lead <= 0;
      restarting <= 1'b1;
      fb <= #(clk_to_q) 1'b1;
    end else if (restarting) begin
      if (armed) begin
        lead <= lead + 1;
        if (lead == 0) modulus <= 8 + int'(p);
        if (lead > 0 && lead + 1 == modulus / 2) fb <= #(clk_to_q) 1'b0;
        if (lead > 0 && lead + 1 >= modulus) begin
          restarting <= 1'b0;
          count <= 0;
          modulus <= 8 + int'(p);
          fb <= #(clk_to_q) 1'b1;
        end
      end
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
