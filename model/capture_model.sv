// Reference sampled on a rising DCO edge and again on the next falling edge, prescaler state captured there
`timescale 1ps/1fs
module capture_model (
  input  logic       clk_ref,
  input  logic       dco,
  input  logic [3:0] q,
  output logic       strobe,
  output logic [3:0] phase
);
  import model_pkg::*;

  real clk_to_q;
  logic first;
  initial begin
    clk_to_q = need("t_cq_ps");
    first = 1'b0;
    strobe = 1'b0;
    phase = 4'b0000;
  end

  always @(posedge dco) first <= #(clk_to_q) clk_ref;

  // The prescaler moves on rising edges, so q is steady at the falling edge.
  always @(negedge dco) begin
    if (first && !strobe) phase <= #(clk_to_q) q;
    strobe <= #(clk_to_q) first;
  end
endmodule
