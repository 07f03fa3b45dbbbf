// Binary band search and band steps during acquisition
module amadco_band_search (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               init,
    input  logic               step,
    input  logic signed [15:0] residue,
    input  logic [4:0]         band,
    input  logic               at_top,
    input  logic               at_bottom,
    output logic [4:0]         trial,
    output logic               last,
    output logic [4:0]         found,
    output logic signed [15:0] found_residue,
    output logic               step_slower,
    output logic               step_faster
);
    logic [4:0]  kept;
    logic [4:0]  probe;
    logic        fast;
    logic [15:0] distance;
    logic [15:0] best_distance;
    logic [4:0]  best;
    logic signed [15:0] best_residue;

    // A positive residue means the DCO runs fast, and higher bands are slower.
    // The search ends on the trial band whose residue came nearest to zero, so
    // the fine code starts as close to mid-range as the trials allow.
    assign fast     = !residue[15];
    assign distance = fast ? residue : -residue;
    assign trial    = kept | probe;
    assign last     = probe == 5'd1;
    assign found         = distance < best_distance ? trial : best;
    assign found_residue = distance < best_distance ? residue : best_residue;

    always_ff @(posedge clk_ref)
        if (clear || init) begin
            kept          <= '0;
            probe         <= 5'b10000;
            best          <= 5'd16;
            best_distance <= 16'hffff;
            best_residue  <= '0;
        end else if (step) begin
            if (fast)
                kept <= trial;
            probe <= probe >> 1;
            if (distance < best_distance) begin
                best          <= trial;
                best_distance <= distance;
                best_residue  <= residue;
            end
        end

    // Fine is pinned at one end and the window still asks for more. A
    // residue of one count is enough: a band jump can land where the target
    // lies a count past the band's end, which tracking cannot reach.
    assign step_slower = at_top && residue > 16'sd0 && band != 5'd31;
    assign step_faster = at_bottom && residue < 16'sd0 && band != 5'd0;
endmodule
