// AMADCO system model: real-number analog blocks around the logic RTL
`timescale 1ps/1fs
module amadco_model (
  input  logic        ref_clk,
  input  logic        reset,
  input  logic        halt,
  input  logic [3:0]  n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        out_clk,
  output logic        lock,
  output logic        halted
);

  // supplies
  real vdd, vdco, dco_current;
  rail_source rail (.vdd(vdd));

  // logic outputs, and the same at the analog blocks after their control inverters
  logic [4:0]  band, band_a;
  logic [31:0] fine, fine_a;
  logic [2:0]  div_p, div_p_a;
  logic        dco_en, prop_en, ldo_en, div_sync, gate_en;
  logic        dco_en_a, prop_en_a, ldo_en_a, div_sync_a, gate_en_a;

  // analog outputs, and the same at the logic after the level shifters
  logic        clk_ref, dco_out, pclk, strobe, gate_ack, bb, bb_now, fb, fb_b, out_vdco;
  logic        pclk_l, strobe_l, gate_ack_l, dco_l;
  logic [3:0]  q, phase, phase_l;
  logic        dco_running, gate_open;
  int          dco_edges;
  real         phase_error_ps;

  amadco_logic logic_top (
    .clk_ref, .reset, .halt, .n, .bb, .pclk(pclk_l), .strobe(strobe_l), .phase(phase_l), .dco(dco_l), .gate_ack(gate_ack_l),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .band, .fine, .dco_en, .prop_en, .ldo_en, .div_sync, .gate_en,
    .div_p, .lock, .halted
  );

  // into the analog domain
  delay_line #(.WIDTH(5),  .DELAY("t_ctl_ps")) band_buffer  (.in(band),  .out(band_a));
  delay_line #(.WIDTH(32), .DELAY("t_ctl_ps")) fine_buffer  (.in(fine),  .out(fine_a));
  delay_line #(.WIDTH(3),  .DELAY("t_ctl_ps")) div_buffer   (.in(div_p), .out(div_p_a));
  delay_line #(.WIDTH(5),  .DELAY("t_ctl_ps")) ctl_buffer
    (.in({dco_en, prop_en, ldo_en, div_sync, gate_en}), .out({dco_en_a, prop_en_a, ldo_en_a, div_sync_a, gate_en_a}));

  // reference buffer
  delay_line #(.WIDTH(1), .DELAY("t_ref_ps")) refbuf (.in(ref_clk), .out(clk_ref));

  // analog blocks
  ldo_model ldo (.en(ldo_en_a), .vdd, .load(dco_current), .vdco);

  dco_model dco (
    .dco_en(dco_en_a), .band(band_a), .fine(fine_a), .bb_now, .prop_en(prop_en_a), .vdco,
    .out(dco_out), .running(dco_running), .edges(dco_edges), .current(dco_current)
  );

  prescaler_model prescaler (.in(dco_out), .en(dco_en_a), .q, .pclk);
  capture_model capture (.clk_ref, .dco(dco_out), .q, .strobe, .phase);
  divider_model divider (.in(dco_out), .p(div_p_a), .sync(div_sync_a), .fb, .fb_b);
  detector_model detector (.clk(clk_ref), .fb, .bb_now, .bb, .error_ps(phase_error_ps));
  outgate_model outgate (.clk(dco_out), .en(gate_en_a), .ack(gate_ack), .out(out_vdco), .open_now(gate_open));

  // back to the logic and out of the IP
  delay_line #(.WIDTH(8), .DELAY("t_ls_ps")) shifters
    (.in({pclk, strobe, gate_ack, dco_out, phase}), .out({pclk_l, strobe_l, gate_ack_l, dco_l, phase_l}));
  delay_line #(.WIDTH(1), .DELAY("t_out_ps")) outbuf (.in(out_vdco), .out(out_clk));

  // invariants
  amadco_checks checks (
    .clk_ref, .reset, .halt, .n, .out_clk, .dco_out, .dco_running, .gate_open, .gate_en, .gate_ack(gate_ack_l),
    .dco_en, .band, .fine, .div_p, .lock, .halted
  );
endmodule
