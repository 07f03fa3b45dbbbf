// Self-checking logic bench: the RTL in closed loop around the model, one scenario a run
`timescale 1ps/1fs
module logic_tb;
  import model_pkg::*;

  localparam real REF_HALF_PS = 2000.0;
  localparam logic [4:0] STATUS = 5'h00, N_ACTIVE = 5'h08, CONTROL = 5'h10, SET_BAND = 5'h11, SET_FINE = 5'h12;
  localparam logic [4:0] BAND = 5'h01, ACC = 5'h03, SHIFT = 5'h05, SET_FRAC = 5'h13;
  localparam logic [4:0] CAL_DIFF = 5'h14, CAL_N = 5'h15, CAL_PERIOD = 5'h16;
  localparam logic [4:0] CAL_SPAN_LOW = 5'h17, CAL_SPAN_HIGH = 5'h18;
  localparam logic [4:0] STOP = 5'd2, ACQUIRE = 5'd8, LOCKED = 5'd10, CLOSE = 5'd11, HALT_STOP = 5'd12, CAL_ERROR = 5'd14;
  localparam logic [4:0] SEARCH = 5'd4, CAL_LOW = 5'd5, JUMP = 5'd18;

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

  // shortest ring period while a scenario watches, and the last DCO rise the logic saw
  logic watch_ring = 1'b0;
  real  ring_min_period = 1e9, ring_rise = -1.0, dco_rise = -1.0;
  always @(posedge dut.dco_out) begin
    if (watch_ring && ring_rise >= 0.0 && $realtime - ring_rise < ring_min_period) ring_min_period = $realtime - ring_rise;
    ring_rise = $realtime;
  end
  always @(posedge dut.dco_l) dco_rise = $realtime;

  // state from the status register, which the port reads unless a scenario moves the address
  logic [4:0] state;
  always @(posedge dut.clk_ref) if (reg_addr == STATUS) state <= reg_rdata[4:0];

  function automatic void check(logic condition, string what);
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("CHECK FAIL at %0.1f ps in %s: %s", $realtime, scenario, what);
    end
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

  task automatic wait_halted(real limit, string what, output logic stopped);
    real start = $realtime;
    while (!halted && $realtime < start + limit) #(100.0);
    stopped = halted;
    check(stopped, $sformatf("halted not asserted within %0.0f ns: %s", limit * 1e-3, what));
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

    // the new N waits for the wake, with the ring, codes and divider of N = 12
    check(halted, "halted dropped when N changed during the halt");
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd12, $sformatf("active N %0d during the halt", active[3:0]));
    check(dut.div_p == 3'd4, $sformatf("div_p %0d during the halt", dut.div_p));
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

  // N outside 8 to 14 is refused: lock holds at the last good N, the ring never speeds up, and STATUS
  // bit 12 is set until the next reset.
  task automatic refuse_n(int bad, int good);
    logic [15:0] status, active;
    int falls = lock_falls;
    ring_min_period = 1e9;
    watch_ring = 1'b1;
    n = 4'(bad);
    #(200000.0);
    read_reg(STATUS, status);
    check(status[12] && status[4:0] == LOCKED, $sformatf("status %h after N = %0d", status, bad));
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'(good), $sformatf("active N %0d after N = %0d", active[3:0], bad));
    check_frequency(good);
    check(lock && lock_falls == falls, $sformatf("lock dropped after N = %0d", bad));
    watch_ring = 1'b0;
    check(ring_min_period >= 271.0, $sformatf("ring period %0.1f ps after N = %0d", ring_min_period, bad));
  endtask

  task automatic take_n(int value, output logic locked);
    real start;
    n = 4'(value);
    start = $realtime;
    wait_lock(start, 1.0e6, $sformatf("after a change to N = %0d", value), locked);
    if (locked) check_frequency(value);
  endtask

  task automatic n_out_of_range();
    logic locked;
    logic [15:0] status, active;
    real start;

    // 7, a good N, then 15
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    read_reg(STATUS, status);
    check(!status[12], $sformatf("status %h before any bad N", status));
    refuse_n(7, 10);
    take_n(12, locked);
    if (!locked) return;
    read_reg(STATUS, status);
    check(status[12], $sformatf("status %h lost the refusal", status));
    refuse_n(15, 12);

    // 15, a good N, then 7, after a reset that clears the flag
    lock_at(12, 2.0e6, locked);
    if (!locked) return;
    read_reg(STATUS, status);
    check(!status[12], $sformatf("status %h after a reset", status));
    refuse_n(15, 12);
    take_n(9, locked);
    if (!locked) return;
    refuse_n(7, 9);

    // a bad N through reset leaves the reset value, N = 8
    release_reset(15);
    start = $realtime;
    wait_lock(start, 2.0e6, "from reset at N = 15", locked);
    if (!locked) return;
    read_reg(STATUS, status);
    check(status[12], $sformatf("status %h after a reset at N = 15", status));
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd8, $sformatf("active N %0d after a reset at N = 15", active[3:0]));
    check_frequency(8);
  endtask

  // A reset in acquisition stops the ring, turns the LDO off, clears every register and output, and
  // the next start is a whole start-up.
  task automatic reset_during_acquisition();
    logic locked;
    logic [15:0] status;
    real start;
    int edges;
    release_reset(11);
    start = $realtime;
    while (state != ACQUIRE && $realtime < start + 2.0e6) @(posedge dut.clk_ref);
    check(state == ACQUIRE, "acquisition never began");
    if (state != ACQUIRE) return;
    #(40000.0 + real'($urandom() % 4000));
    check(state == ACQUIRE && dut.dco_running, "acquisition ended before the reset");
    reset = 1'b1;
    edges = out_edges;
    #(100000.0);
    check(!dut.dco_running && !dut.dco_en && !dut.ldo_en && !dut.gate_en && !lock && !halted,
          "ring, LDO, gate or status still on 100 ns into a reset");
    check(reg_rdata == '0, $sformatf("register port reads %h in reset", reg_rdata));
    check(out_edges == edges, "out_clk ran during the reset");
    release_reset(11);
    start = $realtime;
    wait_lock(start, 2.0e6, "after a reset in acquisition", locked);
    if (!locked) return;
    check_frequency(11);
    read_reg(STATUS, status);
    check(status[4:0] == LOCKED && status[12:9] == '0, $sformatf("status %h after the restart", status));
  endtask

  // A halt with an N change, at the same time and 40 ns into the change. A halt taken first stops
  // the ring at the old N's codes and the change waits for the wake. A halt that comes during the
  // change is taken once the new N has reached acquisition. Either way the wake locks at the new N.
  task automatic halt_during_n_change();
    logic locked, stopped;
    logic [15:0] active;
    real start;
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    #(200000.0 + real'($urandom() % 4000));

    n = 4'd13;
    halt = 1'b1;
    wait_halted(200000.0, "halt with an N change", stopped);
    if (!stopped) return;
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd10 && dut.div_p == 3'd2,
          $sformatf("active N %0d, div_p %0d, halted with an N change", active[3:0], dut.div_p));
    #(200000.0);
    halt = 1'b0;
    start = $realtime;
    wait_lock(start, 1.0e6, "wake into N = 13", locked);
    if (!locked) return;
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd13, $sformatf("active N %0d after the wake", active[3:0]));
    check_frequency(13);

    #(200000.0 + real'($urandom() % 4000));
    n = 4'd9;
    #(40000.0);
    check(!lock && state inside {CLOSE, JUMP, STOP}, $sformatf("state %0d 40 ns into the N change", state));
    $display("halt in state %0d of the N change", state);
    halt = 1'b1;
    wait_halted(400000.0, "halt during an N change", stopped);
    if (!stopped) return;
    read_reg(N_ACTIVE, active);
    check(active[3:0] == 4'd9 && dut.div_p == 3'd1,
          $sformatf("active N %0d, div_p %0d, halted during an N change", active[3:0], dut.div_p));
    #(200000.0);
    halt = 1'b0;
    start = $realtime;
    wait_lock(start, 1.5e6, "wake at N = 9", locked);
    if (!locked) return;
    check_frequency(9);
  endtask

  // The logic never sees the acknowledge rise. The open gate is flagged within the bound, and the
  // next N change waits out CLOSE's bound rather than trust the low acknowledge.
  task automatic ack_stuck_low();
    logic locked;
    logic [15:0] status;
    real start, closed, moved;
    int waited = 0;
    force dut.logic_top.gate_ack = 1'b0;
    lock_at(10, 2.0e6, locked);
    if (!locked) begin
      release dut.logic_top.gate_ack;
      return;
    end
    check(!dut.logic_top.ack_timeout, "ack_timeout set before the gate opened");
    while (!dut.logic_top.ack_timeout && waited < 32) begin
      @(posedge dut.clk_ref);
      waited++;
    end
    check(dut.logic_top.ack_timeout && waited <= 10, $sformatf("ack_timeout %0d cycles after the gate opened", waited));
    read_reg(STATUS, status);
    check(status[11] && status[8] && status[4:0] == LOCKED, $sformatf("status %h with the acknowledge stuck low", status));
    check_frequency(10);

    n = 4'd12;
    start = $realtime;
    while (dut.gate_en && $realtime < start + 100000.0) @(posedge dut.clk_ref);
    closed = $realtime;
    while (dut.div_p == 3'd2 && $realtime < start + 200000.0) @(posedge dut.clk_ref);
    moved = $realtime;
    check(!dut.gate_en && dut.div_p == 3'd4 && moved - closed > 8.0 * 2.0 * REF_HALF_PS - 1.0,
          $sformatf("div_p moved %0.1f ns after the gate closed", (moved - closed) * 1e-3));
    wait_lock(start, 1.0e6, "after N 10 to 12 with the acknowledge stuck low", locked);
    release dut.logic_top.gate_ack;
    if (!locked) return;
    $display("relock with the acknowledge stuck low after %0.3f us", (lock_rise - start) * 1e-6);
    check_frequency(12);
  endtask

  // The ring keeps running after dco_en falls, held at exactly N times the reference, so every
  // reference edge samples it at one phase, in its low or its high half. The ring is moved to that
  // phase as halt rises, and the strobe alone must keep halted low. From the low half the ring is
  // then let go and halted must follow; from the high half halt is released with the ring still
  // running and the loop must wake from there.
  task automatic ring_running_after_halt(logic sample_high);
    localparam real HELD_PS = 500.0;
    logic locked, stopped;
    logic [15:0] status;
    real start, target, offset;
    int off_phase = 0, wrong_sample = 0, halted_cycles = 0;
    lock_at(8, 2.0e6, locked);
    if (!locked) return;
    #(200000.0);

    @(posedge dut.clk_ref);
    target = sample_high ? 0.25 * HELD_PS : 0.75 * HELD_PS;
    offset = $realtime - dco_rise - target;
    while (offset < 0.0) offset += HELD_PS;
    dut.dco.shift_ps = offset;
    dut.dco.held_period_ps = HELD_PS;
    dut.dco.keep_running = 1'b1;
    halt = 1'b1;
    start = $realtime;
    while (dut.dco_en && $realtime < start + 200000.0) @(posedge dut.clk_ref);
    check(!dut.dco_en && dut.dco_running, "dco_en still high, or the ring stopped, after the halt");

    // every sample the logic takes of the held ring, from the first one after dco_en fell
    repeat (500) begin
      @(posedge dut.clk_ref);
      offset = $realtime - dco_rise;
      if (offset < target - 60.0 || offset > target + 60.0) off_phase++;
      if (dut.logic_top.halt_control.ring_high != sample_high) wrong_sample++;
      if (halted) halted_cycles++;
    end
    $display("held ring sampled %0.1f ps after its rise", offset);
    check(off_phase == 0, $sformatf("ring sampled away from %0.0f ps in %0d cycles", target, off_phase));
    check(wrong_sample == 0, $sformatf("DCO sample not %0d in %0d cycles", sample_high, wrong_sample));
    check(halted_cycles == 0, $sformatf("halted with the ring running in %0d cycles", halted_cycles));
    read_reg(STATUS, status);
    check(status[4:0] == HALT_STOP && !status[9] && !status[8], $sformatf("status %h with the ring running", status));

    if (!sample_high) begin
      dut.dco.keep_running = 1'b0;
      wait_halted(200000.0, "once the ring stopped", stopped);
      dut.dco.held_period_ps = 0.0;
      if (!stopped) return;
      halt = 1'b0;
    end else begin
      halt = 1'b0;
      start = $realtime;
      while (!dut.dco_en && $realtime < start + 200000.0) @(posedge dut.clk_ref);
      check(dut.dco_en && !halted, "no wake from a ring that never stopped");
      dut.dco.keep_running = 1'b0;
      dut.dco.held_period_ps = 0.0;
    end
    start = $realtime;
    wait_lock(start, 2.0e6, "wake at N = 8", locked);
    if (!locked) return;
    $display("wake after %0.1f ns", (lock_rise - start) * 1e-3);
    check_frequency(8);
  endtask

  // Lock from reset and a relock each way between two N, for cases that put the rail ripple on.
  task automatic relock_pair(int first, int second);
    logic locked;
    real start;
    lock_at(first, 2.0e6, locked);
    if (!locked) return;
    check_frequency(first);
    for (int turn = 0; turn < 2; turn++) begin
      #(200000.0 + real'($urandom() % 4000));
      n = 4'(turn == 0 ? second : first);
      start = $realtime;
      wait_lock(start, 1.0e6, $sformatf("after a change to N = %0d", n), locked);
      if (!locked) return;
      $display("relock to N = %0d after %0.3f us", n, (lock_rise - start) * 1e-6);
      check_frequency(int'(n));
    end
  endtask

  // An N change from a lock far from mid-range, on a fine scale whose leg step grows across the range
  // as the transistor fits do. The jump and the windows after it must still relock within 0.8 us
  // each way.
  task automatic relock_far(int first, int second);
    logic locked;
    real start;
    lock_at(first, 2.0e6, locked);
    if (!locked) return;
    check_frequency(first);
    #(100000.0);
    $display("lock at N = %0d on band %0d, %0d legs", first, dut.band, legs(dut.fine));
    check(legs(dut.fine) <= 35 || legs(dut.fine) >= 85, "the lock is not far from mid-range");
    for (int turn = 0; turn < 2; turn++) begin
      #(200000.0 + real'($urandom() % 4000));
      n = 4'(turn == 0 ? second : first);
      start = $realtime;
      wait_lock(start, 0.8e6, $sformatf("after a change to N = %0d", n), locked);
      if (!locked) return;
      $display("relock to N = %0d after %0.3f us", n, (lock_rise - start) * 1e-6);
      check_frequency(int'(n));
    end
  endtask

  // The ring slows by 0.03 ps a reference cycle from an N change on, more than twice what the last
  // gear's integral step of 1/16 leg (0.0125 ps) can follow. The loop may lock while the larger gears
  // still follow, but the last gear must never be qualified while the ramp runs, and once the ramp
  // stops the loop must lock again.
  task automatic drifting_loop();
    logic locked;
    real start;
    int rises;
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    #(200000.0 + real'($urandom() % 4000));
    n = 4'd12;
    start = $realtime;
    #(100000.0);
    rises = lock_rises;
    repeat (500) begin
      @(posedge dut.clk_ref);
      dut.dco.drift = dut.dco.drift + 0.03;
    end
    check(lock_rises == rises, $sformatf("lock rose %0d times while the ring drifted", lock_rises - rises));
    $display("ring drifted %0.1f ps with %0d lock rises", dut.dco.drift, lock_rises - rises);
    start = $realtime;
    wait_lock(start, 3.5e6, "after the drift stopped", locked);
    if (!locked) return;
    check_frequency(12);
  endtask

  // states the sequencer passed through since a scenario last cleared the record
  logic [31:0] visited = '0;
  always @(posedge dut.clk_ref) visited[dut.logic_top.state] <= 1'b1;

  // the calibration registers in the order a product saves and restores them
  logic [4:0] calibration[5] = '{CAL_DIFF, CAL_N, CAL_PERIOD, CAL_SPAN_LOW, CAL_SPAN_HIGH};

  // Presets in one write each from the third cycle after the reset, with the restore bit in CONTROL.
  task automatic preset_start(logic [15:0] band, logic [15:0] fine, logic [15:0] frac, logic [15:0] saved[5],
                              logic [15:0] control);
    cycles(3);
    write_reg(SET_BAND, band);
    write_reg(SET_FINE, fine);
    write_reg(SET_FRAC, frac);
    foreach (calibration[i]) write_reg(calibration[i], saved[i]);
    write_reg(CONTROL, control);
  endtask

  // A calibration read back after one acquisition and restored after a reset, with a start in lock from
  // the codes that acquisition found. The N change must then take the band jump, not a new search.
  // Restored after another reset with no preset start, it spares the start its calibration windows.
  task automatic restore_n_change();
    logic locked;
    logic [15:0] saved[5], band, acc, shift, restored_shift, status;
    real start;
    lock_at(10, 2.0e6, locked);
    if (!locked) return;
    foreach (calibration[i]) read_reg(calibration[i], saved[i]);
    read_reg(BAND, band);
    read_reg(ACC, acc);
    read_reg(SHIFT, shift);
    $display("calibration read back: difference %0d, n_cal %0d, period %0d, span %0d", saved[0], saved[1], saved[2],
             {saved[4][3:0], saved[3]});
    check(saved[0] >= 3 && saved[0] <= 1920 && saved[1] == 10 && saved[2] >= 40 && saved[2] <= 200
          && {saved[4], saved[3]} != 0, "calibration read back outside its ranges");

    release_reset(10);
    start = $realtime;
    preset_start(band, 16'(acc[10:4]), 16'(acc[3:0]), saved, 16'h000e);
    while (!lock && $realtime < start + 1.0e6) @(posedge dut.clk_ref);
    check(lock, "no lock from the preset start");
    #(1.0e6);
    read_reg(STATUS, status);
    check(status[4:0] == LOCKED && status[14:13] == 2'b11 && !status[10],
          $sformatf("status %h after the restore and the preset start", status));
    read_reg(SHIFT, restored_shift);
    check(restored_shift == shift, $sformatf("gain shift %0d after the restore, %0d measured", restored_shift, shift));
    if (!lock) return;

    visited = '0;
    n = 4'd13;
    start = $realtime;
    wait_lock(start, 1.0e6, "after N 10 to 13 from a restored calibration", locked);
    check(visited[JUMP], "the N change did not take the band jump");
    check(!visited[SEARCH] && !visited[CAL_LOW], "the N change searched or calibrated again");
    if (!locked) return;
    $display("relock from the restored calibration after %0.3f us", (lock_rise - start) * 1e-6);
    check_frequency(13);

    // restored alone during the LDO wait, the search goes straight on to acquisition
    release_reset(13);
    start = $realtime;
    visited = '0;
    cycles(3);
    foreach (calibration[i]) write_reg(calibration[i], saved[i]);
    write_reg(CONTROL, 16'h0008);
    wait_lock(start, 2.0e6, "from reset at N = 13 with the calibration restored", locked);
    check(visited[SEARCH] && !visited[CAL_LOW], "a start with the calibration restored calibrated again");
    if (!locked) return;
    $display("lock with the calibration restored after %0.3f us", (lock_rise - start) * 1e-6);
    check_frequency(13);
  endtask

  // Differences the gain table refuses: zero with a preset start in lock, then over the table and reversed
  // on a running loop. Each ends in CAL_ERROR with cal_error set, and lock never rises again, not even
  // for an N change.
  task automatic refused_restore(logic [15:0] difference, logic from_lock);
    logic locked;
    logic [15:0] saved[5] = '{difference, 16'd10, 16'd100, 16'd2000, 16'd3};
    logic [15:0] status, control;
    int rises;
    if (from_lock) begin
      lock_at(10, 2.0e6, locked);
      if (!locked) return;
      rises = lock_rises;
      foreach (calibration[i]) write_reg(calibration[i], saved[i]);
      write_reg(CONTROL, 16'h0008);
      #(200000.0);
      check(!lock, $sformatf("lock still high 200 ns after a restored difference of %0d", $signed(difference)));
    end else begin
      release_reset(10);
      rises = lock_rises;
      preset_start(16'd7, 16'd60, 16'd0, saved, 16'h000e);
    end
    #(2.0e6);
    n = 4'd12;
    #(1.0e6);
    check(lock_rises == rises, $sformatf("lock rose after a restored difference of %0d", $signed(difference)));
    read_reg(STATUS, status);
    check(status[4:0] == CAL_ERROR && status[10] && status[14:13] == 2'b00 && !status[8],
          $sformatf("status %h after a restored difference of %0d", status, $signed(difference)));
    read_reg(CONTROL, control);
    check(!control[3] && !control[1], $sformatf("control %h still holds a request", control));
    n = 4'd10;
  endtask

  task automatic restore_zero_slope();
    refused_restore(16'd0, 1'b0);
    refused_restore(16'd1921, 1'b1);
    refused_restore(-16'sd40, 1'b1);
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
      "n_out_of_range":      n_out_of_range();
      "reset_during_acquisition": reset_during_acquisition();
      "halt_during_n_change": halt_during_n_change();
      "ack_stuck_low":       ack_stuck_low();
      "ring_running_after_halt_low":  ring_running_after_halt(1'b0);
      "ring_running_after_halt_high": ring_running_after_halt(1'b1);
      "ripple_relock_n8":    relock_pair(8, 9);
      "ripple_relock_n14":   relock_pair(14, 13);
      "relock_far":          relock_far(8, 14);
      "drifting_loop":       drifting_loop();
      "restore_n_change":    restore_n_change();
      "restore_zero_slope":  restore_zero_slope();
      default: $fatal(1, "unknown scenario %s", scenario);
    endcase
    $display("failures %0d", failures + dut.checks.failures);
    $display("done");
    $finish;
  end
endmodule
