// Tile rail with an optional ripple sine
`timescale 1ps/1fs
module rail_source (
  output real vdd
);
  import model_pkg::*;

  real dc, ripple_pp, ripple_hz, phase_deg, step;
  initial begin
    dc = need("vdd");
    ripple_pp = need("rail_pp");
    ripple_hz = need("rail_hz");
    phase_deg = need("rail_phase_deg");
    step = need("rail_step_ps");
    vdd = dc;
    forever begin
      #(step);
      vdd = dc + 0.5 * ripple_pp * $sin(2.0 * 3.14159265358979 * (ripple_hz * $realtime * 1e-12 + phase_deg / 360.0));
    end
  end
endmodule
