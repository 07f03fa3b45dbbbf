// LDO: first-order start, rail ripple through the PSRR, dropout clamp
`timescale 1ps/1fs
module ldo_model (
  input  logic en,
  input  real  vdd,
  output real  vdco
);
  import model_pkg::*;

  real vref, tau, psrr_gain, psrr_phase, psrr_hz, dropout, vdd_dc, step;
  real regulated, vdd_last, slope, ripple, in_phase, quadrature;

  initial begin
    vref = need("ldo_vout");
    tau = need("ldo_tau_ps");
    psrr_gain = need("ldo_psrr_gain");
    psrr_phase = need("ldo_psrr_phase_deg");
    psrr_hz = need("rail_hz");
    dropout = need("ldo_dropout");
    vdd_dc = need("vdd");
    step = need("rail_step_ps");
    regulated = 0.0;
    vdd_last = vdd_dc;
    vdco = 0.0;

    // The PSRR is a gain and a phase lead at the ripple frequency, written as a
    // proportional part plus a part on the rail's slope: H = a + j*w*b.
    in_phase = psrr_gain * $cos(psrr_phase * 3.14159265358979 / 180.0);
    quadrature = psrr_gain * $sin(psrr_phase * 3.14159265358979 / 180.0) / (2.0 * 3.14159265358979 * psrr_hz * 1e-12);

    forever begin
      #(step);
      regulated = regulated + ((en ? vref : 0.0) - regulated) * (1.0 - $exp(-step / tau));
      slope = (vdd - vdd_last) / step;
      vdd_last = vdd;
      ripple = en ? in_phase * (vdd - vdd_dc) + quadrature * slope : 0.0;
      vdco = regulated + ripple;
      if (vdco > vdd - dropout) vdco = vdd - dropout;
    end
  end
endmodule
