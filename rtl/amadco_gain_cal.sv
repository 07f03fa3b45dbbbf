// Fine-code gain calibration and the per-N gain shift
module amadco_gain_cal (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               take_low,
    input  logic               take_high,
    input  logic               accept,
    input  logic               forget,
    input  logic               restore,
    input  logic signed [15:0] restore_difference,
    input  logic [3:0]         restore_n,
    input  logic signed [15:0] residue,
    input  logic [3:0]         n,
    output logic               measured_ok,
    output logic               restore_ok,
    output logic               valid,
    output logic [3:0]         shift,
    output logic [3:0]         mantissa,
    output logic [11:0]        difference,
    output logic [3:0]         n_cal,
    output logic [6:0]         seed_legs,
    output logic               seed_ready
);
    // difference is the count at fine 0 minus the count at fine 120 over a
    // 32-cycle window, taken at n_cal. Acquisition adds residue times
    // mantissa/8 << shift to the accumulator (1/16 leg units), where
    // mantissa/8 * 2^(shift - 4) is 1/slope to within an eighth and the slope
    // scales with (N/n_cal)^2. We keep the
    // difference and n_cal rather than g, so the table follows every N change.
    //
    // shift is the largest s in 0 to 10 with difference*N^2*2^s <= 1920*n_cal^2,
    // and mantissa (8 to 15) the largest m with that product times m/8 still
    // within the bound, so the acquisition gain is m/8 * 2^s to within 1/8.
    // A power of two alone reads up to half low, and with it a jump that lands
    // 10 counts off took four windows to pull in. A serial multiply and scan
    // refreshes both every 23 cycles, well before the first acquisition window
    // after a calibration or an N change closes.
    localparam logic [11:0] LIMIT = 12'd1920;

    logic signed [15:0] low;
    logic signed [16:0] raw;
    logic [4:0]         step;
    logic [7:0]         multiplier;
    logic [19:0]        addend;
    logic [19:0]        product;
    logic [19:0]        bound;
    logic [3:0]         best;
    logic               over;
    logic [19:0]        base;
    logic [3:0]         fraction;
    logic [3:0]         trial;
    logic               fits;
    logic [23:0]        scaled;

    function automatic logic [7:0] square(input logic [3:0] value);
        return 8'(value) * 8'(value);
    endfunction

    always_ff @(posedge clk_ref)
        if (clear) begin
            low        <= '0;
            raw        <= '0;
            n_cal      <= 4'd8;
            valid      <= 1'b0;
            difference <= '0;
        end else begin
            if (take_low)
                low <= residue;
            if (take_high) begin
                raw   <= 17'(low) - 17'(residue);
                n_cal <= n;
            end
            if (accept) begin
                valid      <= 1'b1;
                difference <= raw[11:0];
            end else if (forget) begin
                valid <= 1'b0;
            end else if (restore) begin
                // a refused restore loads nothing and leaves no calibration
                valid <= restore_ok;
                if (restore_ok) begin
                    difference <= restore_difference[11:0];
                    n_cal      <= restore_n;
                end
            end
        end

    // A dead fine line still reads a difference of one count now and then, so
    // the table starts at three, which is 40 legs a count and below any DCO
    // the fine step allows. A restored difference must pass the same test.
    function automatic logic in_table(input logic signed [16:0] value);
        return !value[16] && value >= 17'd3 && value <= 17'(LIMIT);
    endfunction

    assign measured_ok = in_table(raw);
    assign restore_ok  = in_table(17'(restore_difference));

    // Acquisition starts from the straight line through the two calibration
    // counts, 120 * low / difference, found by a 7-step restoring division.
    logic [17:0] numerator;
    logic [2:0]  bit_index;
    logic        dividing;

    always_ff @(posedge clk_ref)
        if (clear) begin
            numerator  <= '0;
            bit_index  <= '0;
            dividing   <= 1'b0;
            seed_legs  <= 7'd60;
            seed_ready <= 1'b0;
        end else if (accept) begin
            seed_ready <= 1'b0;
            if (low <= 0) begin
                seed_legs  <= 7'd0;
                seed_ready <= 1'b1;
            end else if (17'(low) >= raw) begin
                seed_legs  <= 7'd120;
                seed_ready <= 1'b1;
            end else begin
                numerator <= 18'(low) * 18'd120;
                seed_legs <= '0;
                bit_index <= 3'd6;
                dividing  <= 1'b1;
            end
        end else if (dividing) begin
            if (numerator >= 18'(raw[11:0]) << bit_index) begin
                numerator            <= numerator - (18'(raw[11:0]) << bit_index);
                seed_legs[bit_index] <= 1'b1;
            end
            if (bit_index == 3'd0) begin
                dividing   <= 1'b0;
                seed_ready <= 1'b1;
            end
            bit_index <= bit_index - 3'd1;
        end

    // serial multiply (steps 1 to 8), the scan over s (steps 9 to 19), then
    // the mantissa a bit a step (steps 20 to 22)
    assign trial  = fraction | (4'd4 >> (step - 5'd20));
    assign scaled = 24'(base) * 24'(trial);
    assign fits   = scaled <= 24'(bound) << 3;

    always_ff @(posedge clk_ref)
        if (clear) begin
            step       <= '0;
            multiplier <= '0;
            addend     <= '0;
            product    <= '0;
            bound      <= '0;
            best       <= '0;
            over       <= 1'b0;
            base       <= '0;
            fraction   <= 4'd8;
            shift      <= '0;
            mantissa   <= 4'd8;
        end else begin
            step <= step == 5'd22 ? 5'd0 : step + 5'd1;
            if (step == 5'd0) begin
                multiplier <= square(n);
                addend     <= 20'(difference);
                product    <= '0;
                bound      <= (20'(square(n_cal)) << 11) - (20'(square(n_cal)) << 7);
                best       <= '0;
                over       <= 1'b0;
            end else if (step <= 5'd8) begin
                if (multiplier[0])
                    product <= product + addend;
                multiplier <= multiplier >> 1;
                addend     <= addend << 1;
                base       <= product + (multiplier[0] ? addend : 20'd0);
            end else if (step <= 5'd19) begin
                if (!over && product <= bound) begin
                    best    <= 4'(step - 5'd9);
                    base    <= product;
                    product <= product << 1;
                end else begin
                    over <= 1'b1;
                end
                if (step == 5'd19)
                    fraction <= 4'd8;
            end else begin
                if (fits)
                    fraction <= trial;
                if (step == 5'd22) begin
                    shift    <= over ? best : 4'd10;
                    mantissa <= fits ? trial : fraction;
                end
            end
        end
endmodule
