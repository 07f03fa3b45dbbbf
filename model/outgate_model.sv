// Output gate: en is taken by a flop on the falling DCO edge, so the gate moves only in the low phase
`timescale 1ps/1fs
module outgate_model (
  input  logic clk,
  input  logic en,
  output logic ack,
  output logic out,
  output logic open_now
);
  import model_pkg::*;

  real clk_to_q;
  initial begin
    clk_to_q = need("t_cq_ps");
    open_now = 1'b0;
    ack = 1'b0;
  end

  always @(negedge clk) open_now <= #(clk_to_q) en;
  always @(open_now) ack <= #(clk_to_q) open_now;

  assign out = clk & open_now;
endmodule
