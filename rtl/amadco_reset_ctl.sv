// Reset ordering: gate first, then the ring, then the core
module amadco_reset_ctl (
    input  logic clk_ref,
    input  logic reset,
    input  logic ack_sync,
    output logic ring_stop,
    output logic core_reset,
    output logic hold
);
    // The reset pin clears the gate and lock at once and freezes the rest.
    // Once the gate acknowledges, or after eight cycles when the DCO is not
    // running and the acknowledge cannot move, ring_stop drops dco_en. The
    // core is cleared a cycle later, so band, fine and div_p move with the
    // ring already stopped. The acknowledge is only believed from the third
    // cycle, because a gate that opened just before the reset may not have
    // reached the synchronizer yet.
    logic [1:0] release_sync;
    logic       reset_now;
    logic       pending;
    logic       releasing;
    logic       stopped;
    logic [7:0] age;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset) release_sync <= 2'b11;
        else       release_sync <= {release_sync[0], 1'b0};

    assign reset_now = release_sync[1];
    assign releasing = core_reset && !reset_now;

    // Both are cleared on the release edge, so a reset that follows at once
    // still waits for its own acknowledge.
    always_ff @(posedge clk_ref) begin
        age     <= releasing ? '0 : {age[6:0], pending};
        stopped <= ring_stop && !releasing;
    end

    assign ring_stop  = pending && age[2] && (!ack_sync || age[7]);
    assign core_reset = pending && stopped;
    assign hold       = pending && !core_reset;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset)          pending <= 1'b1;
        else if (releasing) pending <= 1'b0;
endmodule
