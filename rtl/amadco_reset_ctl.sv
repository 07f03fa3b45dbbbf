// Reset ordering: gate first, then the core
module amadco_reset_ctl (
    input  logic clk_ref,
    input  logic reset,
    input  logic ack_sync,
    output logic core_reset,
    output logic hold
);
    // The reset pin clears the gate and lock at once. The rest of the logic
    // freezes and is only cleared once the gate acknowledges, or after four
    // cycles when the DCO is not running and the acknowledge cannot move.
    logic [1:0] release_sync;
    logic       reset_now;
    logic       pending;
    logic [3:0] age;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset) release_sync <= 2'b11;
        else       release_sync <= {release_sync[0], 1'b0};

    assign reset_now = release_sync[1];

    always_ff @(posedge clk_ref)
        age <= {age[2:0], pending};

    assign core_reset = pending && (!ack_sync || age[3]);
    assign hold       = pending && !core_reset;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset)                        pending <= 1'b1;
        else if (core_reset && !reset_now) pending <= 1'b0;
endmodule
