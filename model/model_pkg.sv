// Run-time parameters of the real-number model
`timescale 1ps/1fs
package model_pkg;

  // Every fitted figure arrives as a plusarg, so a missing one stops the run.
  function automatic real need(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model parameter +%s is missing", name);
    return value;
  endfunction

  function automatic int need_int(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model parameter +%s is missing", name);
    return value;
  endfunction

  // three-input legs of a fine code, eight stages of four bits
  function automatic int legs(logic [31:0] code);
    int total = 0;
    for (int i = 0; i < 8; i++) total += int'(code[4*i +: 4]);
    return total;
  endfunction

endpackage
