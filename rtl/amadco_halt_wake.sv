// Halt request, stopped-ring timing and the N the codes belong to
module amadco_halt_wake (
    input  logic       clk_ref,
    input  logic       clear,
    input  logic       halt,
    input  logic       stopping,
    input  logic       keep_n,
    input  logic [3:0] n_active,
    input  logic [3:0] n_request,
    output logic       halt_request,
    output logic       stopped,
    output logic       same_n
);
    // dco_en falls at the first edge of stopping. The ring is quiet one cycle
    // later, and halted may assert once out has then been low a whole cycle.
    logic [1:0] quiet;
    logic [3:0] n_codes;

    amadco_sync halt_sync (.clk(clk_ref), .in(halt), .out(halt_request));

    always_ff @(posedge clk_ref)
        if (clear) begin
            quiet   <= '0;
            n_codes <= 4'd8;
        end else begin
            quiet <= stopping ? {quiet[0], 1'b1} : 2'b00;
            if (keep_n)
                n_codes <= n_active;
        end

    assign stopped = quiet[1];
    assign same_n  = n_codes == n_request;
endmodule
