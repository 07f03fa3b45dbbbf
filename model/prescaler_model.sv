// Johnson divide-by-8 prescaler on the DCO
`timescale 1ps/1fs
module prescaler_model (
  input  logic       in,
  input  logic       en,
  output logic [3:0] q,
  output logic       pclk
);
  import model_pkg::*;

  real clk_to_q;
  initial begin
    clk_to_q = need("t_cq_ps");
    q = 4'b0000;
  end

  // q0 changes first: 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000
  always @(posedge in or negedge en)
    if (!en) q <= 4'b0000;
    else q <= #(clk_to_q) {q[2:0], ~q[3]};

  // pclk rises as the ring returns to 0000 (J = 0)
  assign pclk = ~q[3];
endmodule
