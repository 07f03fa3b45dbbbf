// Halt request, stopped-ring detection and the N the codes belong to
//
// We call the ring stopped once the capture strobe has not moved for two
// reference cycles and a synchronised sample of the DCO output reads low. The
// strobe is the reference retimed by the ring, so it only runs while the ring
// does. The DCO sample alone cannot tell, because a locked ring meets every
// reference edge at the same phase, which may lie in its low half.
module amadco_halt_wake (
    input  logic       clk_ref,
    input  logic       reset,
    input  logic       clear,
    input  logic       halt,
    input  logic       strobe,
    input  logic       dco,
    input  logic       stopping,
    input  logic       keep_n,
    input  logic [3:0] n_active,
    input  logic [3:0] n_request,
    output logic       halt_request,
    output logic       stopped,
    output logic       same_n
);
    logic       beat;
    logic       beat_sync;
    logic       beat_last;
    logic       ring_high;
    logic [1:0] quiet;
    logic [3:0] n_codes;

    amadco_sync halt_sync (.clk(clk_ref), .in(halt), .out(halt_request));

    // strobe domain, one toggle a reference cycle while the ring runs
    always_ff @(posedge strobe or posedge reset)
        if (reset) beat <= 1'b0;
        else       beat <= !beat;

    amadco_sync beat_input (.clk(clk_ref), .in(beat), .out(beat_sync));
    amadco_sync ring_input (.clk(clk_ref), .in(dco), .out(ring_high));

    // reference cycles without a toggle since dco_en fell
    always_ff @(posedge clk_ref) begin
        beat_last <= beat_sync;
        if (clear || !stopping || beat_sync != beat_last)
            quiet <= '0;
        else if (quiet != 2'd2)
            quiet <= quiet + 2'd1;
    end

    always_ff @(posedge clk_ref)
        if (clear)
            n_codes <= 4'd8;
        else if (keep_n)
            n_codes <= n_active;

    assign stopped = quiet == 2'd2 && !ring_high;
    assign same_n  = n_codes == n_request;
endmodule
