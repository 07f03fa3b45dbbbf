// Jitter bench: the model in lock from preset codes, with period and reference-edge noise read from files
`timescale 1ps/1fs
module jitter_tb;
  import model_pkg::*;

  localparam real BOOT_HALF_PS = 20.0;
  localparam real BOOT_LIMIT_PS = 40000.0;
  localparam real REF_PERIOD_PS = 4000.0;
  localparam logic [4:0] SET_BAND = 5'h11, SET_FINE = 5'h12, SET_FRAC = 5'h13, CONTROL = 5'h10;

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

  int dco_file, ref_file;
  logic booting = 1'b1;
  logic placed = 1'b0;
  int settle, cycles, fb_count = 0;

  task automatic write_reg(logic [4:0] address, logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge dut.clk_ref);
    reg_we = 1'b0;
  endtask

  function automatic real next_value(int file, string name);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "the %s noise file ran out", name);
    return value;
  endfunction

  // period noise, one value a DCO cycle
  always @(posedge dut.dco_out) dut.dco.drift = next_value(dco_file, "DCO");

  // fb edges from settle cycles after the logic first reports lock, one a reference cycle, and lock must hold
  // through them. The logic reports lock almost at once from the preset, so the settle count, not the lock,
  // covers a pull-in.
  int lock_limit, since_placed = 0;
  logic locked_once = 1'b0;

  always @(posedge dut.fb) if (placed) begin
    since_placed++;
    if (!locked_once && lock) locked_once = 1'b1;
    if (!locked_once && since_placed > lock_limit)
      $fatal(1, "no lock in %0d reference cycles", lock_limit);
    if (locked_once) begin
      if (fb_count >= settle && !lock) $fatal(1, "lock fell at fb edge %0d of the measured window", fb_count - settle);
      if (fb_count >= settle && fb_count < settle + cycles)
        $display("figure fb %0d %0.5f", fb_count - settle, $realtime);
      fb_count++;
      if (fb_count == settle + cycles) begin
        $display("done");
        $finish;
      end
    end
  end

  // boot on a fast clock until the logic starts the ring, as the phase step bench does
  initial begin
    string dco_name, ref_name;
    if (!$value$plusargs("dco_noise_file=%s", dco_name)) $fatal(1, "model parameter +dco_noise_file is missing");
    if (!$value$plusargs("ref_noise_file=%s", ref_name)) $fatal(1, "model parameter +ref_noise_file is missing");
    dco_file = $fopen(dco_name, "r");
    ref_file = $fopen(ref_name, "r");
    if (dco_file == 0 || ref_file == 0) $fatal(1, "cannot open the noise files");
    settle = need_int("settle_cycles");
    lock_limit = need_int("lock_limit_cycles");
    cycles = need_int("cycles");
    n = 4'(need_int("n"));

    fork
      while (booting) begin
        #(BOOT_HALF_PS) ref_clk = 1'b1;
        #(BOOT_HALF_PS) ref_clk = 1'b0;
        if (dut.dco_en) booting = 1'b0;
        else if ($realtime > BOOT_LIMIT_PS)
          $fatal(1, "the logic started no ring in %0.0f ps of boot clock", BOOT_LIMIT_PS);
      end
      begin
        #(8 * BOOT_HALF_PS) reset = 1'b0;
        repeat (8) @(posedge dut.clk_ref);
        write_reg(SET_BAND, 16'(need_int("track_band")));
        write_reg(SET_FINE, 16'(need_int("track_legs")));
        write_reg(SET_FRAC, 16'(need_int("track_fraction")));
        write_reg(CONTROL, 16'b110);
      end
    join
  end

  // The reference is placed so that its buffered edge meets the second fb edge after the ring starts,
  // and every edge then moves by its own reference-path noise.
  initial begin
    real grid, first_fb, noise;
    wait (!booting);
    #(100.0);
    dut.detector.bb_now = 1'b0;
    dut.detector.bb = 1'b0;
    @(posedge dut.fb);
    first_fb = $realtime;
    grid = first_fb + 2.0 * REF_PERIOD_PS - need("t_ref_ps") - need("det_offset_ps");
    placed = 1'b1;
    forever begin
      noise = next_value(ref_file, "reference");
      #(grid + noise - $realtime) ref_clk = 1'b1;
      #(0.5 * REF_PERIOD_PS) ref_clk = 1'b0;
      grid += REF_PERIOD_PS;
    end
  end
endmodule
