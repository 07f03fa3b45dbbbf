// Ring DCO: each half period from the codes and vdco at the edge
`timescale 1ps/1fs
module dco_model (
  input  logic        dco_en,
  input  logic [4:0]  band,
  input  logic [31:0] fine,
  input  logic        bb_now,
  input  logic        prop_en,
  input  real         vdco,
  output logic        out,
  output logic        running,
  output int          edges,
  output real         current
);
  import model_pkg::*;

  // T(b, f, vdco) = (t0 + drift + b*tc + f*(g1 + gbf*b) + g2*f^2 + bb*(tprop + gpf*f)) * (1 - kv*(vdco - vnom)),
  // where f counts the three-input legs, bb is the proportional leg's state and drift is a slow shift a
  // testbench may apply, as temperature would.
  real t0, tc, g1, g2, gbf, kv, vnom, tprop, gpf, vmin, drift;

  // Supply current: q(b, f) = q0 + qb*b + qf*f a period while the ring runs, leakage when stopped.
  real q0, qb, qf, stopped;
  logic ring;

  // Test switches. keep_running holds a running ring going after dco_en falls, as a broken enable
  // gate would, at held_period_ps while dco_en is low; shift_ps lengthens the next low phase once.
  logic keep_running;
  real held_period_ps, shift_ps;

  initial begin
    t0 = need("dco_t0_ps");
    tc = need("dco_tc_ps");
    g1 = need("dco_g1_ps");
    g2 = need("dco_g2_ps");
    gbf = need("dco_gbf_ps");
    kv = need("dco_kv");
    vnom = need("dco_vnom");
    tprop = need("dco_tprop_ps");
    gpf = need("dco_gpf_ps");
    vmin = need("dco_vmin");
    q0 = need("dco_q0_fc");
    qb = need("dco_qb_fc");
    qf = need("dco_qf_fc");
    stopped = need("dco_ihalt_a");
    current = stopped;
    drift = 0.0;
    keep_running = 1'b0;
    held_period_ps = 0.0;
    shift_ps = 0.0;
  end

  function automatic real nominal();
    real f = real'(legs(fine));
    real b = real'(band);
    return t0 + drift + b * tc + f * (g1 + gbf * b) + g2 * f * f;
  endfunction

  function automatic real period();
    real value = nominal();
    if (!dco_en && held_period_ps > 0.0) return held_period_ps;
    if (prop_en && bb_now) value += tprop + gpf * real'(legs(fine));
    return value * (1.0 - kv * (vdco - vnom));
  endfunction

  // the period at the present codes and vdco with the proportional leg off, for testbenches
  function automatic real period_now();
    return nominal() * (1.0 - kv * (vdco - vnom));
  endfunction

  function automatic real running_current();
    return (q0 + qb * real'(band) + qf * real'(legs(fine))) * 1e-3 / period();
  endfunction

  // The output is gated by the enable, so a falling dco_en ends a high phase at once.
  assign out = ring & (dco_en | keep_running);

  initial begin
    ring = 1'b0;
    running = 1'b0;
    edges = 0;
    forever begin
      wait (dco_en && vdco > vmin);
      running = 1'b1;
      current = running_current();
      #(0.5 * period());
      while (dco_en || keep_running) begin
        ring = 1'b1;
        edges++;
        current = running_current();
        #(0.5 * period());
        ring = 1'b0;
        current = running_current();
        #(0.5 * period() + shift_ps);
        shift_ps = 0.0;
      end
      running = 1'b0;
      current = stopped;
    end
  end
endmodule
