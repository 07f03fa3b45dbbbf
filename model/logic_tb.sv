// Self-checking logic bench: the RTL in closed loop around the model, one scenario a run
`timescale 1ps/1fs
module logic_tb;
  import model_pkg::*;

  localparam real REF_HALF_PS = 2000.0;
  localparam logic [4:0] STATUS = 5'h00, N_ACTIVE = 5'h08, CONTROL = 5'h10, SET_BAND = 5'h11, SET_FINE = 5'h12;
  localparam logic [4:0] ACQUIRE = 5'd8, LOCKED = 5'd10, CAL_ERROR = 5'd14;

  logic        ref_clk = 1'b0;
  logic        reset = 1'b1;
  logic        halt = 1'b0;
  logic [3:0]  n = 4'd8;
  logic [4:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        out_clk, lock, halted;

  amadco_model dut (.*);

  int    failures = 0;
  int    seed;
  string scenario;
  logic  ref_running = 1'b1;

  // reference, which a scenario may stop
  initial begin
    seed = need_int("seed");
    #(REF_HALF_PS * real'($urandom(seed) % 1000) / 1000.0);
    forever begin
      #(REF_HALF_PS);
      if (ref_running || ref_clk) ref_clk = ~ref_clk;
    end
  end

  // edge and lock bookkeeping
  int  out_edges = 0, lock_rises = 0, lock_falls = 0;
  real lock_rise = -1.0;
  always @(posedge out_clk) out_edges++;
  always @(posedge lock) begin
    lock_rises++;
    lock_rise = $realtime;
  end
  always @(negedge lock) lock_falls++;

  // state from the status register, which the port reads unless a scenario moves the address
  logic [4:0] state;
  always @(posedge dut.clk_ref) if (reg_addr == STATUS) state <= reg_rdata[4:0];

  function automatic void check(logic condition, string what);
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("CHECK FAIL at %0.1f ps in %s: %s", $realtime, scenario, what);
    end
  endfunction

  function automatic int legs(logic [31:0] code);
    int total = 0;
    for (int i = 0; i < 8; i++) total += int'(code[4*i +: 4]);
    return total;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge dut.clk_ref);
  endtask

  task automatic read_reg(logic [4:0] address, output logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    cycles(2);
    #(1.0);
    value = reg_rdata;
    @(negedge dut.clk_ref);
    reg_addr = STATUS;
  endtask

  task automatic write_reg(logic [4:0] address, logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge dut.clk_ref);
    reg_we = 1'b0;
    reg_addr = STATUS;
  endtask

  // Wait for a lock that rises after the given time; returns 0 on time-out.
  task automatic wait_lock(real since, real limit, string what, output logic locked);
    while (!(lock && lock_rise >= since) && $realtime < since + limit) #(100.0);
    locked = lock && lock_rise >= since;
    check(locked, $sformatf("no lock within %0.2f us: %s", limit * 1e-6, what));
  endtask

  // Lock, with the detector's phase error inside 100 ps for 32 reference cycles in a row.
  task automatic wait_settled(real since, real limit, string what, output logic settled);
    int run = 0;
    real error;
    while (run < 32 && $realtime < since + limit) begin
      @(posedge dut.clk_ref);
      #(1000.0);
      error = dut.phase_error_ps;
      if (error > REF_HALF_PS) error -= 2.0 * REF_HALF_PS;
      run = lock && error < 100.0 && error > -100.0 ? run + 1 : 0;
    end
    settled = run >= 32;
    check(settled, $sformatf("not settled in lock within %0.2f us: %s", limit * 1e-6, what));
  endtask

  task automatic release_reset(int value);
    reset = 1'b1;
    n = 4'(value);
    #(100000.0 + real'($urandom() % 4000));
    reset = 1'b0;
  endtask

  task automatic lock_at(int value, real limit, output logic locked);
    real start;
    release_reset(value);
    start = $realtime;
    wait_lock(start, limit, $sformatf("from reset at N = %0d", value), locked);
    if (locked) $display("lock at N = %0d after %0.3f us", value, (lock_rise - start) * 1e-6);
  endtask

  // A locked loop puts exactly N out_clk edges in each reference cycle, give or take one.
  task automatic check_frequency(int value);
    int previous, counted;
    cycles(4);
    previous = out_edges;
    cycles(250);
    counted = out_edges - previous;
    check(counted >= 250 * value - 2 && counted <= 250 * value + 2,
          $sformatf("%0d out_clk edges in 250 reference cycles at N = %0d", counted, value));
    check(dut.div_p == 3'(value - 8), $sformatf("div_p %0d at N = %0d", dut.div_p, value));
  endtask

  task automatic check_holds(real span);
    int falls = lock_falls;
    #(span);
    check(lock && lock_falls == falls, "lock lost while holding");
  endtask

  // scenarios

  task automatic lock_from_reset(int value);
    logic locked;
    logic [15:0] status;
    lock_at(value, 2.0e6, locked);
    if (!locked) return;
    check_frequency(value);
    check_holds(2.0e6);
    read_reg(STATUS, status);
    check(status[4:0] == LOCKED && !status[10] && status[8], $sformatf("status %h in lock", status));
  endtask

  task automatic n_change();
    logic locked;
    real start;
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    check_frequency(10);
    #(300000.0 + real'($urandom() % 4000));
    n = 4'd13;
    start = $realtime;
    #(100000.0);
    check(!lock, "lock still high 100 ns after the N change");
    wait_lock(start, 1.0e6, "after N 10 to 13", locked);
    if (!locked) return;
    $display("relock after %0.3f us", (lock_rise - start) * 1e-6);
    check_frequency(13);
  endtask

  task automatic halt_wake();
    logic locked;
    logic [15:0] status;
    real start;
    int edges;
    lock_at(12, 2.0e6, locked);
    if (!locked) return;
    #(200000.0);
    halt = 1'b1;
    start = $realtime;
    while (!halted && $realtime < start + 200000.0) #(100.0);
    check(halted, "halted not asserted within 200 ns");
    read_reg(STATUS, status);
    check(status[9] && !status[8], $sformatf("status %h while halted", status));
    edges = dut.dco_edges;
    #(500000.0);
    check(dut.dco_edges == edges, "DCO ran while halted");
    halt = 1'b0;
    start = $realtime;
    wait_lock(start, 1.0e6, "wake at N = 12", locked);
    if (!locked) return;
    $display("wake after %0.1f ns", (lock_rise - start) * 1e-3);
    check_frequency(12);
  endtask

  task automatic halt_n_change();
    logic locked;
    logic [15:0] active;
    real start;
    int edges;
    lock_at(12, 2.0e6, locked);
    if (!locked) return;
    #(200000.0);
    halt = 1'b1;
    start = $realtime;
    while (!halted && $realtime < start + 200000.0) #(100.0);
    check(halted, "halted not asserted within 200 ns");
    #(100000.0);
    n = 4'd9;
    #(200000.0);
    halt = 1'b0;
    start = $realtime;
    edges = out_edges;

    // the gate stays closed until the loop has relocked at the new N
    while (!(lock && lock_rise >= start) && $realtime < start + 1.0e6) begin
      @(posedge dut.clk_ref);
      if (!lock) check(out_edges == edges, "out_clk ran ahead of the relock at the new N");
      edges = out_edges;
    end
    locked = lock && lock_rise >= start;
    check(locked, "no lock within 1 us of a wake at a new N");
    if (!locked) return;
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd9, $sformatf("active N %0d after the wake", active[3:0]));
    check_frequency(9);
  endtask

  task automatic reference_stop();
    logic locked;
    real start;

    // stop during acquisition
    release_reset(11);
    #(400000.0);
    ref_running = 1'b0;
    #(1.0e6);
    ref_running = 1'b1;
    start = $realtime;
    wait_lock(start, 5.0e6, "after a reference stop in acquisition", locked);
    if (!locked) return;
    check_frequency(11);

    // stop in lock: the loop must be back in lock and in phase within 5 us of the return
    ref_running = 1'b0;
    #(1.0e6);
    ref_running = 1'b1;
    start = $realtime;
    wait_settled(start, 5.0e6, "after a reference stop in lock", locked);
    if (!locked) return;
    check_frequency(11);
  endtask

  // The DCO drifts by about one band as acquisition begins, once each way, so whatever the
  // search found, at least one of the two starts runs fine into its end and must step the band.
  logic saturated = 1'b0;
  int   band_steps = 0;
  logic [4:0] band_seen;
  always @(posedge dut.clk_ref) begin
    if (state == ACQUIRE && dut.dco_en && (legs(dut.fine) == 0 || legs(dut.fine) == 120)) saturated <= 1'b1;
    if (saturated && dut.band != band_seen) band_steps++;
    band_seen <= dut.band;
  end

  // Halt before a reset, so the reset meets a stopped ring.
  task automatic stop_by_halt();
    real start;
    halt = 1'b1;
    start = $realtime;
    while (!halted && $realtime < start + 200000.0) #(100.0);
    check(halted, "halted not asserted within 200 ns");
    reset = 1'b1;
    #(10000.0);
    halt = 1'b0;
  endtask

  task automatic band_edge();
    logic locked;
    real start;
    real shift[2] = '{need("edge_shift_a_ps"), need("edge_shift_b_ps")};
    foreach (shift[i]) begin
      if (i > 0) stop_by_halt();
      saturated = 1'b0;
      dut.dco.drift = 0.0;
      release_reset(8);
      start = $realtime;
      while (state != ACQUIRE && $realtime < start + 2.0e6) @(posedge dut.clk_ref);
      check(state == ACQUIRE, "acquisition never began");
      dut.dco.drift = shift[i];
      wait_lock(start, 3.0e6, $sformatf("with a drift of %0.1f ps", shift[i]), locked);
      if (!locked) return;
      check_frequency(8);
      $display("band edge %0d: band %0d, %0d legs, fine saturated %0d", i, dut.band, legs(dut.fine), saturated);
    end
    check(band_steps > 0, "fine never saturated into a band step");
  endtask

  task automatic calibration_failure();
    logic [15:0] status;
    release_reset(10);
    #(10.0e6);
    check(lock_rises == 0, "lock asserted with a dead fine line");
    check(out_edges == 0, "out_clk ran with a dead fine line");
    read_reg(STATUS, status);
    check(status[10] && status[4:0] == CAL_ERROR, $sformatf("status %h after a failed calibration", status));
  endtask

  task automatic start_tracking();
    logic locked;
    real start;
    int band = need_int("track_band");
    release_reset(12);
    #(200000.0);
    write_reg(SET_BAND, 16'(band));
    write_reg(SET_FINE, 16'(need_int("track_legs")));
    write_reg(CONTROL, 16'h0002);
    start = $realtime;
    wait_lock(start, 1.0e6, "started in tracking", locked);
    if (!locked) return;
    $display("lock %0.3f us after the start in tracking", (lock_rise - start) * 1e-6);
    check(dut.band == 5'(band), $sformatf("band %0d after a start in tracking at band %0d", dut.band, band));
    check_frequency(12);
  endtask

  // The logic sees an acknowledge stuck high, while the gate itself still works. The N change must
  // go on once CLOSE has waited its bound, and the status must say so.
  task automatic ack_stuck_high();
    logic locked;
    logic [15:0] status;
    real start;
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    check_frequency(10);
    read_reg(STATUS, status);
    check(!status[11], $sformatf("status %h flags the acknowledge before it stuck", status));
    force dut.logic_top.gate_ack = 1'b1;
    n = 4'd12;
    start = $realtime;
    wait_lock(start, 1.0e6, "after N 10 to 12 with the acknowledge stuck high", locked);
    read_reg(STATUS, status);
    check(status[11], $sformatf("status %h after a stuck acknowledge", status));
    release dut.logic_top.gate_ack;
    if (!locked) return;
    $display("relock with the acknowledge stuck high after %0.3f us", (lock_rise - start) * 1e-6);
    check_frequency(12);
  endtask

  task automatic reset_running();
    logic locked;
    lock_at(12, 2.0e6, locked);
    if (!locked) return;
    #(300000.0 + real'($urandom() % 4000));
    lock_at(12, 2.0e6, locked);
    if (!locked) return;
    check_frequency(12);
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "+scenario is missing");
    void'($urandom(need_int("seed") + 11));
    case (scenario)
      "lock_n8":             lock_from_reset(8);
      "lock_n14":            lock_from_reset(14);
      "n_change":            n_change();
      "halt_wake":           halt_wake();
      "halt_n_change":       halt_n_change();
      "reference_stop":      reference_stop();
      "band_edge":           band_edge();
      "calibration_failure": calibration_failure();
      "start_tracking":      start_tracking();
      "reset_running":       reset_running();
      "lock_ripple":         lock_from_reset(12);
      "ack_stuck_high":      ack_stuck_high();
      default: $fatal(1, "unknown scenario %s", scenario);
    endcase
    $display("failures %0d", failures + dut.checks.failures);
    $display("done");
    $finish;
  end
endmodule
