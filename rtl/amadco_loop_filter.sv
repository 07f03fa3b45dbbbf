// Fine-code accumulator, gear shift and sigma-delta dither
//
// acc holds the fine leg count with four fractional bits (0 to 1920). Each
// acquisition window adds the residue times the gain table's legs a count,
// corrected for the local leg step. In tracking every cycle adds or
// takes I, and the code is acc plus or minus (P-1)/2 legs, dithered by a
// first-order sigma-delta, so the mean code does not move as P steps from 64,
// 32 or 16 legs down to 1, eight cycles a stage. I is P/16 in the large
// gears, P/32 from P = 8 to 2 and 1/16 leg in the last gear.
module amadco_loop_filter (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               freeze,
    input  logic               load,
    input  logic [10:0]        load_value,
    input  logic               window_update,
    input  logic signed [15:0] residue,
    input  logic [3:0]         shift,
    input  logic [3:0]         mantissa,
    input  logic               track,
    input  logic               track_start,
    input  logic               wake_start,
    input  logic               settled_start,
    input  logic               bb,
    output logic [6:0]         legs,
    output logic [31:0]        fine,
    output logic [10:0]        acc,
    output logic               at_top,
    output logic               at_bottom,
    output logic               geared_down
);
    localparam int TOP = 120 * 16;

    logic [5:0]         gear_age;
    logic               pulled_in;
    logic [4:0]         waiting;
    logic               woken;
    logic               bb_last;
    logic               turned;
    logic [4:0]         streak;
    logic               short_turn;
    logic [2:0]         stage;
    logic [3:0]         dither;
    logic [6:0]         propo;
    logic [6:0]         integral;
    logic [5:0]         first_gear;

    function automatic logic [10:0] saturate(input logic signed [20:0] value);
        if (value < 0)
            return '0;
        if (value > 21'(TOP))
            return 11'(TOP);
        return 11'(value);
    endfunction

    // The first stage comes from the gain table, so that P exceeds the two
    // counts of frequency error a hand-off can leave (16 legs at 0.2 ps a
    // leg, nearly 40 at 0.1 ps and N = 8). A wake has no frequency error but
    // restarts up to half a DCO period off in phase, which P alone pulls in
    // while the integral path waits. It pulls in at the first stage, the
    // largest P, and drops to the gain table's stage at the first bb sign
    // change, so the phase is in before the lock detector's count runs out.
    assign stage      = gear_age[5:3];
    assign propo      = 7'd64 >> stage;

    // I in 1/16 legs, equal to P in legs in the large gears, which pull in
    // the frequency error of a hand-off or preset. Under rail ripple bb
    // dithers around the phase and its gain falls, and with it the damping
    // of the small gears, so I is half of that for P = 8 down to 2. The last
    // gear keeps 1/16 leg.
    assign integral   = stage == 3'd6 || propo >= 7'd16 ? propo : propo >> 1;
    assign first_gear = shift >= 4'd9 ? 6'd0 : shift == 4'd8 ? 6'd8 : 6'd16;

    // A window adds residue * mantissa/8 * 2^shift legs/16, scaled by the
    // mean leg step over the local one across the step. The step of one leg
    // grows with the legs already switched, from about 0.6 of the mean at
    // fine 0 to 1.4 at fine 120 at every corner, so near the bottom one count
    // is worth half as many legs again as the table says. The local step is
    // taken an eighth of the range further on for a step of 16 legs or more.
    // The gains of the three eighths around the code are registered, and so
    // is the step, which the sequencer adds a cycle after the window closes,
    // to keep the multiply out of the cycle that bb ends.
    function automatic logic [4:0] curve(input logic [2:0] eighth);
        // 16 times the mean step over the local one
        case (eighth)
            3'd0:    return 5'd24;
            3'd1:    return 5'd21;
            3'd2:    return 5'd18;
            3'd3:    return 5'd16;
            3'd4:    return 5'd15;
            3'd5:    return 5'd14;
            3'd6:    return 5'd13;
            default: return 5'd12;
        endcase
    endfunction

    logic [2:0]         eighth;
    logic [8:0]         gain_down, gain_here, gain_up;
    logic signed [9:0]  count;
    logic               far;
    logic [8:0]         gain;
    logic signed [19:0] weighted;
    logic signed [30:0] stretched;
    logic signed [20:0] step;

    assign eighth = load ? load_value[10:8] : acc[10:8];

    always_ff @(posedge clk_ref)
        if (clear) begin
            gain_down <= '0;
            gain_here <= '0;
            gain_up   <= '0;
        end else begin
            gain_down <= 9'(mantissa) * 9'(curve(eighth == 3'd0 ? eighth : eighth - 3'd1));
            gain_here <= 9'(mantissa) * 9'(curve(eighth));
            gain_up   <= 9'(mantissa) * 9'(curve(eighth == 3'd7 ? eighth : eighth + 3'd1));
        end

    // a window more than 255 counts out moves the code to an end either way
    assign count     = residue > 16'sd255 ? 10'sd255 : residue < -16'sd255 ? -10'sd255 : 10'(residue);
    assign far       = (count < 0 ? 20'(-count) : 20'(count)) << shift >= 20'd256;
    assign gain      = !far ? gain_here : count < 0 ? gain_down : gain_up;
    assign weighted  = 20'(count) * 20'(signed'({1'b0, gain}));
    assign stretched = ((31'(weighted) <<< shift) + 31'sd64) >>> 7;

    always_ff @(posedge clk_ref)
        if (clear)
            step <= '0;
        else
            step <= stretched > 31'sd65535 ? 21'sd65535 : stretched < -31'sd65535 ? -21'sd65535 : 21'(stretched);

    // Both outcomes of bb are worked out from registers and bb only picks one
    // at the end. It arrives half a cycle late from the retiming flop, and the
    // adders, saturation, dither and mapping behind it did not fit in the rest.
    logic [10:0] next_acc [2];
    logic [3:0]  next_dither [2];
    logic [6:0]  next_legs [2];
    logic [31:0] next_fine [2];

    for (genvar decision = 0; decision < 2; decision++) begin : outcome
        logic signed [20:0] total;
        logic signed [20:0] code;
        logic [10:0]        code_sat;
        logic [4:0]         dither_sum;
        logic [7:0]         code_dither;

        always_comb begin
            total = 21'(acc);
            if (load)
                total = 21'(load_value);
            else if (window_update)
                total = 21'(acc) + step;
            else if (track && pulled_in)
                total = decision != 0 ? 21'(acc) + 21'(integral) : 21'(acc) - 21'(integral);
            next_acc[decision] = saturate(total);

            code = 21'(next_acc[decision]);
            if (track)
                code = decision != 0 ? code + 21'(propo - 7'd1) * 21'd8 : code - 21'(propo - 7'd1) * 21'd8;
            code_sat    = saturate(code);
            dither_sum  = {1'b0, dither} + {1'b0, code_sat[3:0]};
            code_dither = {1'b0, code_sat[10:4]} + {7'd0, dither_sum[4]};
            next_dither[decision] = dither_sum[3:0];
            next_legs[decision]   = code_dither > 8'd120 ? 7'd120 : code_dither[6:0];
        end

        amadco_fine_map mapping (.legs(next_legs[decision]), .fine(next_fine[decision]));
    end

    always_ff @(posedge clk_ref)
        if (clear) begin
            acc      <= 11'(60 * 16);
            dither   <= '0;
            legs     <= 7'd60;
            fine     <= 32'h8888_7777;
            gear_age  <= '0;
            pulled_in <= 1'b0;
            waiting   <= '0;
            woken     <= 1'b0;
            bb_last   <= 1'b0;
            turned    <= 1'b0;
            streak    <= '0;
        end else if (!freeze) begin
            acc     <= next_acc[bb];
            dither  <= next_dither[bb];
            legs    <= next_legs[bb];
            fine    <= next_fine[bb];
            bb_last <= bb;
            if (track_start || bb != bb_last)
                streak <= '0;
            else if (streak != 5'd31)
                streak <= streak + 5'd1;

            if (track_start) begin
                // a start in lock begins in the last gear, already pulled in
                gear_age  <= settled_start ? 6'd48 : wake_start ? 6'd0 : first_gear;
                pulled_in <= settled_start;
                waiting   <= '0;
                woken     <= wake_start;
                turned    <= 1'b0;
            end else if (track && !pulled_in) begin
                // The integral path and the gears wait for the first bb sign
                // change, at most 12 cycles after a hand-off and without
                // limit after a wake. The divider restarts within half a DCO
                // period of the reference, which the first gear pulls in
                // within about ten cycles at N = 8, and integrating before
                // that winds acc up by legs that the small gears are slow to
                // unwind. The first two decisions see no real divider edge.
                pulled_in <= (bb != bb_last && waiting >= 5'd2) || (waiting == 5'd11 && !woken);
                if (woken && bb != bb_last && waiting >= 5'd2)
                    gear_age <= first_gear;
                if (waiting != 5'd11)
                    waiting <= waiting + 5'd1;
            end else if (track && gear_age != 6'd48) begin
                // A stage hands over after a bb sign change in its eight
                // cycles that ends a run shorter than 24 cycles, and starts
                // again otherwise. A gear taken while the phase still slews
                // leaves a small P facing a large error and the loop slips
                // cycles, and a slewing phase only turns after a long run.
                // Rail ripple alone holds bb on one sign for about twelve
                // cycles, and for up to 22 when the loop sits off centre in
                // the ripple, so we allow runs up to one ripple period.
                if (gear_age[2:0] == 3'd7) begin
                    turned <= 1'b0;
                    if (turned || short_turn)
                        gear_age <= gear_age + 6'd1;
                    else
                        gear_age <= {gear_age[5:3], 3'd0};
                end else begin
                    gear_age <= gear_age + 6'd1;
                    if (short_turn)
                        turned <= 1'b1;
                end
            end
        end

    assign short_turn = bb != bb_last && streak < 5'd24;

    assign at_top    = acc == 11'(TOP);
    assign at_bottom = acc == '0;
    assign geared_down = gear_age == 6'd48;
endmodule
