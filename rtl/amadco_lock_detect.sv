// Lock qualification and loss of lock
module amadco_lock_detect (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               freeze,
    input  logic               restart,
    input  logic               qualify,
    input  logic               wake,
    input  logic               short_count,
    input  logic               bb,
    input  logic               window_done,
    input  logic signed [15:0] residue,
    input  logic [10:0]        acc,
    output logic               qualified,
    output logic               lost,
    output logic [5:0]         count
);
    // Lock needs 32 cycles (16 at wake) in which every window read within one
    // count, bb changed sign at least once in every 32 cycles and the mean of
    // acc stayed within 4 legs. A run of 32 is longer than one period of the
    // 10 MHz rail ripple, which alone holds bb on one sign for 12 to 22
    // cycles, so only a phase outside the ripple's swing, that is one that
    // slews, makes it.
    // A window more than 8 counts out is no marginal miss (the reference
    // stopped or the loop slipped far), so it drops lock at once.
    logic        bb_last;
    logic        changed;
    logic [1:0]  settle;
    logic [5:0]  run;
    logic [1:0]  misses;
    logic        outside;
    logic        gross;
    logic        drift;
    logic        stuck;
    logic [14:0] level;
    logic [14:0] level_start;
    logic [14:0] distance;

    assign outside  = residue > 16'sd1 || residue < -16'sd1;
    assign gross    = residue > 16'sd8 || residue < -16'sd8;
    assign distance = level > level_start ? level - level_start : level_start - level;
    assign drift    = distance > 15'(64 * 16);
    assign stuck    = run >= 6'd32;

    // Rail ripple moves acc by several legs at 10 MHz while the frequency
    // holds, so drift is judged on acc through a 16-cycle low-pass (level is
    // 16 times its mean), which leaves about a quarter of that swing. A wake
    // keeps the mean from before the halt, because the kept acc can sit on a
    // ripple peak.
    always_ff @(posedge clk_ref)
        if (clear)
            level <= 15'(acc) << 4;
        else if (restart && !wake)
            level <= 15'(acc) << 4;
        else if (!freeze)
            level <= level - (level >> 4) + 15'(acc);

    always_ff @(posedge clk_ref)
        if (clear || restart) begin
            bb_last     <= bb;
            changed     <= 1'b0;
            settle      <= '0;
            run         <= '0;
            level_start <= clear || !wake ? 15'(acc) << 4 : level;
            misses      <= '0;
            count       <= '0;
        end else if (!freeze && qualify) begin
            bb_last <= bb;
            if (settle != 2'd2)
                settle <= settle + 2'd1;
            if (bb != bb_last && settle == 2'd2) begin
                run     <= '0;
                changed <= 1'b1;
            end else if (!stuck) begin
                run <= run + 6'd1;
            end

            if (window_done)
                misses <= gross ? 2'd2 : outside ? (misses == 2'd2 ? 2'd2 : misses + 2'd1) : 2'd0;

            if (stuck || drift || (window_done && outside)) begin
                count       <= '0;
                changed     <= 1'b0;
                level_start <= level;
            end else if (count != 6'd63) begin
                count <= count + 6'd1;
            end
        end

    // a count of 16 at wake cannot see a 32-cycle run, so it also needs a change
    assign qualified = count >= (short_count ? 6'd16 : 6'd32) && changed && !stuck;
    assign lost      = misses == 2'd2;
endmodule
