// Phase step bench: the model started in lock from preset codes, the reference placed from the plusargs
`timescale 1ps/1fs
module phase_step_tb;
  import model_pkg::*;

  localparam real BOOT_HALF_PS = 20.0;
  localparam real REF_HALF_PS = 2000.0;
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

  real ring_start = -1.0, first_fb = -1.0;
  always @(posedge dut.dco_en_a) if (ring_start < 0.0) ring_start = $realtime;
  always @(posedge dut.fb) if (ring_start >= 0.0 && first_fb < 0.0) first_fb = $realtime;

  task automatic write_reg(logic [4:0] address, logic [15:0] value);
    @(negedge dut.clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge dut.clk_ref);
    reg_we = 1'b0;
  endtask

  // Reset and the preset writes run on a fast clock, which stops once the logic starts the ring, as in
  // the transistor run. A first_ref_ps of zero gives no reference after that, to time the first fb edge.
  logic booting = 1'b1;
  initial begin
    real first_ref;
    first_ref = need("first_ref_ps");
    while (booting) begin
      #(BOOT_HALF_PS) ref_clk = 1'b1;
      #(BOOT_HALF_PS) ref_clk = 1'b0;
      if (dut.dco_en) booting = 1'b0;
    end
    if (first_ref > 0.0) begin
      #(first_ref - $realtime);
      forever begin
        ref_clk = 1'b1;
        #(REF_HALF_PS) ref_clk = 1'b0;
        #(REF_HALF_PS);
      end
    end
  end

  initial begin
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
      end
    end
    $display("done");
    $finish;
  end
endmodule
