// Model bench: lock from reset at every N, all ordered N changes, halt and wake, and a hold in lock
`timescale 1ps/1fs
module model_tb;
  import model_pkg::*;

  localparam real REF_HALF_PS = 2000.0;

  logic        ref_clk = 1'b0;
  logic        reset = 1'b1;
  logic        halt = 1'b0;
  logic [3:0]  n = 4'd8;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        out_clk, lock, halted;

  amadco_model dut (.*);

  int    seed;
  real   lock_timeout, hold_ps, lock_rise = -1.0;
  string tour;
  int    lock_losses = 0;
  int    wake_n[2] = '{14, 11};

  always @(posedge lock) lock_rise = $realtime;
  always @(negedge lock) lock_losses++;

  // reference with a random start phase
  initial begin
    seed = need_int("seed");
    #(REF_HALF_PS * real'($urandom(seed) % 1000) / 1000.0);
    forever #(REF_HALF_PS) ref_clk = ~ref_clk;
  end

  function automatic real random_ps(real span);
    return span * real'($urandom() % 10000) / 10000.0;
  endfunction

  task automatic abort(string why);
    $display("abort %s at %0.1f ps", why, $realtime);
    $display("figure check_failures %0d", dut.checks.failures);
    $finish;
    #(1.0);
  endtask

  // Wait for lock to rise after the given time; returns its delay from that time.
  // A lock that never comes is named and timed at the time-out, and the tour goes on, so that
  // the lock, relock or wake row fails on its figure instead of the whole bench stopping.
  task automatic wait_lock(real since, string what, output real delay);
    real deadline = since + lock_timeout;
    while (!(lock && lock_rise >= since) && $realtime < deadline) #(100.0);
    if (lock && lock_rise >= since) delay = lock_rise - since;
    else begin
      $display("figure nolock %s", what);
      delay = lock_timeout;
    end
  endtask

  task automatic lock_from_reset(int value);
    real start, delay;
    reset = 1'b1;
    n = 4'(value);
    #(100000.0 + random_ps(4 * REF_HALF_PS));
    reset = 1'b0;
    start = $realtime;
    wait_lock(start, $sformatf("reset at N = %0d", value), delay);
    $display("figure lock %0d %0.1f", value, delay);
  endtask

  task automatic change_n(int value);
    real start, delay;
    int previous = int'(n);
    #(200000.0 + random_ps(200000.0));
    n = 4'(value);
    start = $realtime;
    while (lock && $realtime < start + 200000.0) #(100.0);
    if (lock) abort($sformatf("lock held through N %0d to %0d", previous, value));
    wait_lock(start, $sformatf("N %0d to %0d", previous, value), delay);
    $display("figure relock %0d %0d %0.1f", previous, value, delay);
  endtask

  task automatic halt_and_wake();
    real start, delay, running, woken;
    #(100000.0 + random_ps(100000.0));
    running = dut.vdco;
    halt = 1'b1;
    start = $realtime;
    while (!halted && $realtime < start + 1e6) #(100.0);
    if (!halted) abort("halted never asserted");
    #(200000.0 + random_ps(4 * REF_HALF_PS));
    woken = dut.vdco;
    halt = 1'b0;
    start = $realtime;
    wait_lock(start, $sformatf("wake at N = %0d", n), delay);
    $display("figure wake %0d %0.1f", n, delay);
    $display("figure wake_vdco %0d %0.6f %0.6f %0.6f", n, running, woken, dut.vdco);
  endtask

  // out_clk periods in the hold
  logic holding = 1'b0;
  real  hold_last = -1.0, hold_min = 1e9, hold_max = 0.0, error_sum = 0.0, error_min = 1e9, error_max = -1e9;
  int   error_count = 0;
  always @(posedge out_clk) if (holding) begin
    if (hold_last >= 0.0) begin
      real period;
      period = $realtime - hold_last;
      if (period < hold_min) hold_min = period;
      if (period > hold_max) hold_max = period;
    end
    hold_last = $realtime;
  end
  // fb ahead of the reference is positive; a late fb reads as a whole reference period less
  real error;
  always @(posedge dut.clk_ref) if (holding) begin
    #(1000.0);
    error = dut.phase_error_ps;
    if (error > REF_HALF_PS) error -= 2.0 * REF_HALF_PS;
    error_sum += error;
    error_count++;
    $display("figure phase %0.1f %0.4f %0.7f %0.7f", $realtime, error, dut.vdco, dut.vdd);
    if (error < error_min) error_min = error;
    if (error > error_max) error_max = error;
  end

  initial begin
    int losses;
    lock_timeout = need("lock_timeout_ps");
    hold_ps = need("hold_ps");
    if (!$value$plusargs("tour=%s", tour)) $fatal(1, "+tour is missing");
    void'($urandom(need_int("seed") + 7));

    // lock from power-up and from reset at every N
    lock_from_reset(int'(tour[0]) - 48 + 8);

    // every ordered N change
    for (int i = 1; i < tour.len(); i++) change_n(int'(tour[i]) - 48 + 8);

    // halt and wake at the two ends and in the middle
    halt_and_wake();
    foreach (wake_n[i]) begin
      change_n(wake_n[i]);
      halt_and_wake();
    end

    // reset while running, at every N
    for (int value = 8; value <= 14; value++) lock_from_reset(value);

    // hold at 3.0 GHz
    change_n(12);
    #(200000.0);
    losses = lock_losses;
    holding = 1'b1;
    #(hold_ps);
    holding = 1'b0;
    $display("figure hold_lock_losses %0d", lock_losses - losses);
    $display("figure hold_period_pp_ps %0.3f", hold_max - hold_min);
    $display("figure hold_phase_error_mean_ps %0.3f", error_sum / error_count);
    $display("figure hold_phase_error_pp_ps %0.3f", error_max - error_min);
    $display("figure min_period_ps %0.3f", dut.checks.min_period_ps);
    $display("figure out_periods %0d", dut.checks.periods);
    $display("figure check_failures %0d", dut.checks.failures);
    $display("done");
    $finish;
  end
endmodule
