// Invariants of the clock generator, checked on every event of the model
`timescale 1ps/1fs
module amadco_checks (
  input logic        clk_ref,
  input logic        reset,
  input logic        halt,
  input logic [3:0]  n,
  input logic        out_clk,
  input logic        dco_out,
  input logic        dco_running,
  input logic        gate_open,
  input logic        gate_en,
  input logic        gate_ack,
  input logic        dco_en,
  input logic [4:0]  band,
  input logic [31:0] fine,
  input logic [2:0]  div_p,
  input logic        lock,
  input logic        halted
);

  localparam real MIN_PERIOD_PS = 271.0;

  int   failures = 0;
  int   periods = 0;
  real  min_period_ps = 1e9;
  real  last_rise = -1.0;
  logic armed = 1'b0;
  logic [4:0]  kept_band;
  logic [31:0] kept_fine;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20) $display("CHECK FAIL at %0.1f ps: %s", $realtime, what);
  endfunction

  function automatic logic gate_closed();
    return !gate_open && !gate_ack && !gate_en;
  endfunction

  always @(negedge reset) armed = 1'b1;

  // shortest output period, runt pulses included
  always @(posedge out_clk) begin
    if (last_rise >= 0.0) begin
      real period;
      period = $realtime - last_rise;
      periods++;
      if (period < min_period_ps) min_period_ps = period;
      if (period < MIN_PERIOD_PS) fail($sformatf("out_clk period %0.1f ps", period));
    end
    last_rise = $realtime;
  end

  // moves of the DCO and divider wait for the closed gate
  always @(band) if (armed) begin
    if (dco_running || dco_en) fail($sformatf("band moved to %0d with the ring running", band));
    if (!gate_closed()) fail("band moved with the gate open");
  end

  always @(div_p) if (armed && !gate_closed()) fail($sformatf("div_p moved to %0d with the gate open", div_p));

  always @(negedge dco_en) begin
    if (armed && !gate_closed()) fail("dco_en fell with the gate open");
    kept_band = band;
    kept_fine = fine;
  end

  // In lock the loop moves fine with the gate open; anywhere else the gate closes first.
  // Sampled before the edge's updates, so a move is judged by the state that made it.
  logic [31:0] fine_before;
  logic        open_before = 1'b0;
  logic        lock_before = 1'b0;
  always @(posedge clk_ref) begin
    if (armed && fine !== fine_before && open_before && !lock_before) fail("fine moved with the gate open and lock low");
    fine_before = fine;
    open_before = !gate_closed();
    lock_before = lock;
  end

  // out_clk runs only in lock
  always @(posedge clk_ref) if (armed && !reset && gate_en && !lock) fail("gate enabled without lock");

  // halted: the DCO stopped low with its codes kept
  always @(posedge halted) begin
    if (dco_running || dco_out || out_clk) fail("halted with the DCO running or out high");
    if (band !== kept_band || fine !== kept_fine) fail("halted with codes other than those at the stop");
  end

  always @(dco_out or out_clk) if (halted) fail("DCO or out_clk moved while halted");
  always @(band or fine) if (halted) fail("codes moved while halted");
endmodule
