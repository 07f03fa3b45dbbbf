// LDO: first-order start, load regulation with its recovery, rail ripple through the PSRR, dropout clamp
`timescale 1ps/1fs
module ldo_model (
  input  logic en,
  input  real  vdd,
  input  real  load,
  output real  vdco
);
  import model_pkg::*;

  real vref, tau, psrr_gain, psrr_phase, psrr_hz, dropout, vdd_dc, step;
  real load_nominal, rout, tau_rise, tau_fall, target, offset;
  real regulated, vdd_last, slope, ripple, in_phase, quadrature;

  initial begin
    vref = need("ldo_vout");
    tau = need("ldo_tau_ps");
    psrr_gain = need("ldo_psrr_gain");
    psrr_phase = need("ldo_psrr_phase_deg");
    psrr_hz = need("rail_hz");
    dropout = need("ldo_dropout");
    load_nominal = need("ldo_load_a");
    rout = need("ldo_rout_ohm");
    tau_rise = need("ldo_tau_rise_ps");
    tau_fall = need("ldo_tau_fall_ps");
    vdd_dc = need("vdd");
    step = need("rail_step_ps");
    if (tau_rise <= 0.0 || tau_fall <= 0.0) $fatal(1, "LDO load time constants must be positive");
    regulated = 0.0;
    offset = 0.0;
    vdd_last = vdd_dc;
    vdco = 0.0;

    // The PSRR is a gain and a phase lead at the ripple frequency, written as a
    // proportional part plus a part on the rail's slope: H = a + j*w*b.
    in_phase = psrr_gain * $cos(psrr_phase * 3.14159265358979 / 180.0);
    quadrature = psrr_gain * $sin(psrr_phase * 3.14159265358979 / 180.0) / (2.0 * 3.14159265358979 * psrr_hz * 1e-12);

    forever begin
      #(step);
      regulated = regulated + ((en ? vref : 0.0) - regulated) * (1.0 - $exp(-step / tau));

      // vref holds at the running load. The load term moves towards its static value with the time
      // constant of the transistor's own step, which differs for a rise (the regulator sinks) and a fall.
      target = en ? rout * (load_nominal - load) : 0.0;
      offset = offset + (target - offset) * (1.0 - $exp(-step / (target > offset ? tau_rise : tau_fall)));

      slope = (vdd - vdd_last) / step;
      vdd_last = vdd;
      ripple = en ? in_phase * (vdd - vdd_dc) + quadrature * slope : 0.0;
      vdco = regulated + offset + ripple;
      if (vdco > vdd - dropout) vdco = vdd - dropout;
    end
  end
endmodule
