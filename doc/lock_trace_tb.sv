// Lock from reset at one N, one trace line a reference cycle, for doc/lock_plot.py
`timescale 1ps/1fs
module lock_trace_tb;
  import model_pkg::*;

  localparam real REF_HALF_PS = 2000.0;
  localparam real RESET_PS = 100000.0;

  logic        ref_clk = 1'b0;
  logic        reset = 1'b1;
  logic        halt = 1'b0;
  logic [3:0]  n;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        out_clk, lock, halted;

  amadco_model dut (.*);

  real span, released = -1.0;

  initial begin
    n = 4'(need_int("n"));
    span = need("trace_ps");
    forever #(REF_HALF_PS) ref_clk = ~ref_clk;
  end

  initial begin
    #(RESET_PS);
    reset = 1'b0;
    released = $realtime;
    #(span);
    $display("figure check_failures %0d", dut.checks.failures);
    $display("done");
    $finish;
  end

  // Sampled 1 ns after the reference edge, once the detector has read that edge's fb.
  // Columns: time from release, state, band, legs, period without the proportional leg,
  // detector error (fb ahead positive), lock, ring running.
  always @(posedge dut.clk_ref) if (released >= 0.0) begin
    #(1000.0);
    $display("trace %0.1f %0d %0d %0d %0.4f %0.3f %0d %0d", $realtime - released, dut.logic_top.state, dut.band,
             legs(dut.fine), dut.dco.period_now(), dut.phase_error_ps, lock, dut.dco_running);
  end
endmodule
