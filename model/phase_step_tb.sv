// Phase step bench: the model started in lock from preset codes, the reference placed from the plusargs
`timescale 1ps/1fs
module phase_step_tb;
  import model_pkg::*;

  localparam real BOOT_HALF_PS = 20.0;
  localparam real REF_HALF_PS = 2000.0;
  localparam real RESET_PS = 100000.0;
  localparam real BOOT_LIMIT_PS = 40000.0;
  localparam logic [4:0] SET_BAND = 5'h11, SET_FINE = 5'h12, SET_FRAC = 5'h13, CONTROL = 5'h10;
  localparam logic [4:0] CAL_DIFF = 5'h14, CAL_N = 5'h15, CAL_PERIOD = 5'h16;
  localparam logic [4:0] CAL_SPAN_LOW = 5'h17, CAL_SPAN_HIGH = 5'h18;
  localparam logic [4:0] LOCKED = 5'd10;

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

  // the calibration registers, named as the figure lines and plusargs name them
  logic [4:0] calibration[5] = '{CAL_DIFF, CAL_N, CAL_PERIOD, CAL_SPAN_LOW, CAL_SPAN_HIGH};
  string      calibration_name[5] = '{"diff", "n", "period", "span_low", "span_high"};

  // phase_step without +mode, or acquire or n_step
  function automatic string run_mode();
    string value;
    if (!$value$plusargs("mode=%s", value)) value = "phase_step";
    if (value != "phase_step" && value != "acquire" && value != "n_step") $fatal(1, "unknown +mode=%s", value);
    return value;
  endfunction

  real ring_start = -1.0, first_fb = -1.0, lock_at = -1.0;
  always @(posedge dut.dco_en_a) if (ring_start < 0.0) ring_start = $realtime;
  always @(posedge dut.fb) if (ring_start >= 0.0 && first_fb < 0.0) first_fb = $realtime;
  always @(posedge lock) if (lock_at < 0.0) lock_at = $realtime;

  task automatic write_reg(logic [4:0] address, logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge dut.clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(logic [4:0] address, output logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    @(posedge dut.clk_ref);
    @(posedge dut.clk_ref);
    #(1.0);
    value = reg_rdata;
  endtask

  // Reset and the preset writes run on a fast clock, which stops once the logic starts the ring, as in
  // the transistor run. A first_ref_ps of zero gives no reference after that, to time the first fb edge.
  // In n_step the new N is set on the reference edge step_cycle, so the logic samples it on that edge.
  logic booting = 1'b1;
  initial begin
    real first_ref;
    int  step_cycle = -1, edge_count = 0;
    logic [3:0] n_new;
    if (run_mode() == "acquire") begin
      forever #(REF_HALF_PS) ref_clk = ~ref_clk;
    end else begin
      first_ref = need("first_ref_ps");
      if (run_mode() == "n_step") begin
        step_cycle = need_int("step_cycle");
        n_new = 4'(need_int("n_new"));
      end
      while (booting) begin
        #(BOOT_HALF_PS) ref_clk = 1'b1;
        #(BOOT_HALF_PS) ref_clk = 1'b0;
        if (dut.dco_en) booting = 1'b0;
        else if ($realtime > BOOT_LIMIT_PS)
          $fatal(1, "the logic started no ring in %0.0f ps of boot clock", BOOT_LIMIT_PS);
      end
      // The boot clock reached the detector here, which the loop bench's boot clock does not, and its
      // decisions left bb set, so the first update of the integral path and the dither went the other way.
      // Once the last of them has latched, the decision latch and the retimed decision start low, as there.
      #(100.0);
      dut.detector.bb_now = 1'b0;
      dut.detector.bb = 1'b0;
      if (first_ref > 0.0) begin
        #(first_ref - $realtime);
        forever begin
          if (edge_count == step_cycle) n = n_new;
          edge_count++;
          ref_clk = 1'b1;
          #(REF_HALF_PS) ref_clk = 1'b0;
          #(REF_HALF_PS);
        end
      end
    end
  end

  // phase step: the detector's error after each reference edge
  task automatic phase_step();
    int cycles;
    n = 4'(need_int("n"));
    cycles = need_int("cycles");
    #(8 * BOOT_HALF_PS) reset = 1'b0;
    repeat (8) @(posedge dut.clk_ref);
    write_reg(SET_BAND, 16'(need_int("track_band")));
    write_reg(SET_FINE, 16'(need_int("track_legs")));
    write_reg(SET_FRAC, 16'(need_int("track_fraction")));
    write_reg(CONTROL, 16'b110);

    wait (!booting);
    if (need("first_ref_ps") <= 0.0) begin
      #(10000.0);
      if (first_fb < 0.0) $fatal(1, "no fb edge within 10 ns of the ring's start");
      $display("figure ring_start %0.3f", ring_start);
      $display("figure first_fb %0.3f", first_fb);
    end else begin
      for (int k = 0; k < cycles; k++) begin
        @(posedge dut.clk_ref);
        #(100.0);
        $display("figure error %0d %0.4f %0d", k, dut.phase_error_ps, dut.bb_now);
        $display("figure legs %0d %0d", k, legs(dut.fine_a));
      end
    end
  endtask

  // acquire: a whole start from reset on a steady reference, then the calibration as a product saves it
  task automatic acquire();
    real timeout;
    logic [15:0] value;
    n = 4'(need_int("n"));
    timeout = need("lock_timeout_ps");
    #(RESET_PS) reset = 1'b0;
    wait (lock || $realtime > RESET_PS + timeout);
    if (!lock) $fatal(1, "no lock within %0.0f ps of the reset at N = %0d", timeout, n);
    foreach (calibration[i]) begin
      read_reg(calibration[i], value);
      $display("figure cal %s %0d", calibration_name[i], value);
    end
    $display("figure lock_at_ps %0.1f", lock_at);
  endtask

  // n_step: a start in lock from the presets with the calibration restored, and an N step
  task automatic n_step();
    int cycles, k;
    real first_ref;
    n = 4'(need_int("n"));
    cycles = need_int("cycles");
    first_ref = need("first_ref_ps");
    #(8 * BOOT_HALF_PS) reset = 1'b0;

    // Nine writes at two cycles each would end just as the LDO wait does, so they go one a cycle.
    repeat (8) @(posedge dut.clk_ref);
    @(negedge dut.clk_ref);
    reg_we = 1'b1;
    foreach (calibration[i]) begin
      {reg_addr, reg_wdata} = {calibration[i], 16'(need_int({"cal_", calibration_name[i]}))};
      @(negedge dut.clk_ref);
    end
    {reg_addr, reg_wdata} = {SET_BAND, 16'(need_int("track_band"))};
    @(negedge dut.clk_ref);
    {reg_addr, reg_wdata} = {SET_FINE, 16'(need_int("track_legs"))};
    @(negedge dut.clk_ref);
    {reg_addr, reg_wdata} = {SET_FRAC, 16'(need_int("track_fraction"))};
    @(negedge dut.clk_ref);
    {reg_addr, reg_wdata} = {CONTROL, 16'b1110};
    @(negedge dut.clk_ref);
    reg_we = 1'b0;

    wait (!booting);
    if (dut.logic_top.state != LOCKED || !dut.logic_top.jump_known)
      $fatal(1, "the ring started in state %0d, not locked from the presets with a restored calibration",
             dut.logic_top.state);

    // with no reference placed, the run times the first fb edge as the phase step mode does
    if (first_ref <= 0.0) begin
      #(10000.0);
      if (first_fb < 0.0) $fatal(1, "no fb edge within 10 ns of the ring's start");
      $display("figure ring_start %0.3f", ring_start);
      $display("figure first_fb %0.3f", first_fb);
      return;
    end

    // A reference buffer delay can still hold a boot edge, which is skipped.
    k = 0;
    while (k < cycles) begin
      @(posedge dut.clk_ref);
      if ($realtime < first_ref) continue;
      #(100.0);
      $display("figure cycle %0d %0.4f %0d %0d %0d %0d", k, dut.dco.period_now(), dut.band_a, legs(dut.fine_a),
               dut.prop_en, dut.logic_top.state);
      k++;
    end
  endtask

  initial begin
    case (run_mode())
      "acquire": acquire();
      "n_step":  n_step();
      default:   phase_step();
    endcase
    $display("done");
    $finish;
  end
endmodule
