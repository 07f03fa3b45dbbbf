// N step bench: the counter models driven by the events of the counters bench's transistor run
`timescale 1ps/1fs
module n_step_tb;
  import model_pkg::*;

  logic       dco = 1'b0;
  logic       clk_ref = 1'b0;
  logic       en = 1'b1;
  logic       sync = 1'b1;
  logic [2:0] p = 3'd0;
  logic [3:0] q, phase;
  logic       pclk, strobe, fb, fb_b;

  prescaler_model prescaler (.in(dco), .en, .q, .pclk);
  capture_model capture (.clk_ref, .dco, .q, .strobe, .phase);
  divider_model divider (.in(dco), .p, .sync, .fb, .fb_b);

  // The divider model sets fb high at time zero, its rest state under sync, which is no edge.
  always @(posedge fb) if ($realtime > 0.0) $display("figure fb %0.3f", $realtime);
  always @(posedge strobe) if ($realtime > 0.0) $display("figure strobe %0.3f", $realtime);

  // one event a line: time in ps, signal, value
  initial begin
    string path, name;
    int    file, value, fields;
    real   at;
    bit    finished = 1'b0;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "+stimulus is missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!finished) begin
      fields = $fscanf(file, "%f %s %d\n", at, name, value);
      if (fields != 3) $fatal(1, "unreadable stimulus line after %0.3f ps", $realtime);
      if (at < $realtime) $fatal(1, "stimulus goes back in time at %0.3f ps", at);
      #(at - $realtime);
      case (name)
        "dco":     dco = value[0];
        "clk_ref": clk_ref = value[0];
        "en":      en = value[0];
        "sync":    sync = value[0];
        "p":       p = value[2:0];
        // bit 0 first, as the transistor run prints p0 to p3
        "read":    $display("figure phase %0.3f %b%b%b%b", $realtime, phase[0], phase[1], phase[2], phase[3]);
        "stop":    finished = 1'b1;
        default:   $fatal(1, "unknown stimulus signal %s", name);
      endcase
    end
    $fclose(file);
    $display("done");
    $finish;
  end
endmodule
