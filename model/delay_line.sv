// Transport delay of a bus, for level shifters, buffers and control inverters
`timescale 1ps/1fs
module delay_line #(parameter int WIDTH = 1, parameter string DELAY = "t_ls_ps") (
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);
  import model_pkg::*;

  real delay;
  initial begin
    delay = need(DELAY);
    out = '0;
  end

  always @(in) out <= #(delay) in;
endmodule
