// Band period measurement and the band jump on an N change
//
// One more calibration window gives the band period in fine legs. On an N
// change we work out from the locked band and legs the band that puts the new
// code nearest mid-range, and the legs where it should land, so acquisition
// starts a few counts off instead of searching all bands again.
module amadco_band_jump (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               measure,
    input  logic signed [15:0] excess,
    input  logic [9:0]         low_count,
    input  logic [9:0]         high_count,
    input  logic [9:0]         other_count,
    input  logic [9:0]         side_count,
    input  logic [11:0]        difference,
    input  logic               jump,
    input  logic [3:0]         n_old,
    input  logic [3:0]         n_new,
    input  logic [4:0]         band_old,
    input  logic [6:0]         legs_old,
    input  logic               restore,
    input  logic               restore_ok,
    input  logic [19:0]        restore_span,
    input  logic [7:0]         restore_period,
    output logic               known,
    output logic               busy,
    output logic [4:0]         band_new,
    output logic [6:0]         legs_new,
    output logic [19:0]        span,
    output logic [7:0]         period
);
    // Periods are counted in fine legs. In a 32-cycle window a period of T legs
    // gives 32 * L / T counts, where L is the reference period in legs, so the
    // two calibration counts (low_count at fine 0, high_count at fine 120) give
    // L = 120 * low_count * high_count / (32 * difference). The band period B
    // comes from one more calibration window eight bands away (other_count).
    // The lower band at fine 120 and the upper band at fine 0 are 8B - 120
    // legs apart, and excess is the first count minus the second, so
    // 8B - 120 = 120 * side_count * excess / (difference * other_count), where
    // side_count is the calibration count on the far side of the pair. The
    // exact count-to-period relation matters here: the linear slope alone
    // reads B several percent high, and a jump across 20 bands then lands a
    // band off. Eight bands rather than four halve the count's rounding in B:
    // at N = 8 and ff, four bands gave an excess of about 10 counts, read B
    // 3.5 % low and landed a 13-band jump past the end of the fine range.
    //
    // An N change from n_old to n_new moves the period by
    // L * (n_old - n_new) / (n_old * n_new) legs. From the locked band and legs
    // we take the band that puts the code nearest mid-range and the legs where
    // it should land. One serial multiplier and one restoring divider do it
    // all, in about 30 cycles.
    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SPAN    = 3'd1,
        SPREAD  = 3'd2,
        PERIOD  = 3'd3,
        PRODUCT = 3'd4,
        SHIFT   = 3'd5,
        BAND    = 3'd6,
        FINISH  = 3'd7
    } phase_t;

    phase_t             phase;
    logic [3:0]         count;
    logic [9:0]         multiplier;
    logic [19:0]        multiplicand;
    logic [19:0]        product;
    logic [19:0]        product_last;
    logic [32:0]        divisor;
    logic [25:0]        remainder;
    logic [11:0]        quotient;
    logic               fits;
    logic [25:0]        reduced;
    logic               below;
    logic [7:0]         magnitude;
    logic [17:0]        spread;
    logic               second;
    logic [24:0]        stretch;
    logic               faster;
    logic [11:0]        distance;
    logic [2:0]         delta_n;
    logic [21:0]        scaled;
    logic [25:0]        numerator;
    logic signed [15:0] offset;
    logic [15:0]        biased;
    logic signed [9:0]  landing;
    logic [6:0]         landing_legs;
    logic [7:0]         band_sum;
    logic [6:0]         aim;
    logic [6:0]         old_bow;
    logic [6:0]         aim_bow;

    assign product_last = product + (multiplier[0] ? multiplicand : 20'd0);
    assign fits         = 33'(remainder) >= divisor;
    assign reduced      = 26'(33'(remainder) - divisor);
    assign magnitude    = excess[15] ? (excess < -16'sd255 ? 8'd255 : 8'(-excess))
                                     : (excess > 16'sd255 ? 8'd255 : 8'(excess));
    assign delta_n      = n_old > n_new ? 3'(n_old - n_new) : 3'(n_new - n_old);
    assign scaled       = 22'(span) * 22'(delta_n);

    assign stretch = (25'(spread) << 7) - (25'(spread) << 3);

    // the jump divides 15 * span * dN by 4 * difference * n_old * n_new
    always_ff @(posedge clk_ref)
        if (clear) begin
            phase        <= IDLE;
            count        <= '0;
            multiplier   <= '0;
            multiplicand <= '0;
            product      <= '0;
            divisor      <= '0;
            remainder    <= '0;
            quotient     <= '0;
            span         <= '0;
            period       <= '0;
            below        <= 1'b0;
            known        <= 1'b0;
            spread       <= '0;
            second       <= 1'b0;
            faster       <= 1'b0;
            numerator    <= '0;
            distance     <= '0;
            band_new     <= '0;
            legs_new     <= 7'd60;
            aim          <= 7'd60;
        end else begin
            case (phase)
                IDLE:
                    if (measure) begin
                        below        <= excess[15];
                        spread       <= '0;
                        second       <= 1'b0;
                        multiplier   <= high_count;
                        multiplicand <= 20'(low_count);
                        product      <= '0;
                        count        <= 4'd9;
                        phase        <= SPAN;
                    end else if (jump) begin
                        // n_old and n_new may move once the jump has started
                        faster       <= n_new > n_old;
                        numerator    <= (26'(scaled) << 4) - 26'(scaled);
                        multiplier   <= 10'(8'(n_old) * 8'(n_new));
                        multiplicand <= 20'(difference);
                        product      <= '0;
                        count        <= 4'd7;
                        phase        <= PRODUCT;
                    end

                SPAN: begin
                    if (multiplier[0])
                        product <= product_last;
                    multiplier   <= multiplier >> 1;
                    multiplicand <= multiplicand << 1;
                    count        <= count - 4'd1;
                    if (count == 4'd0) begin
                        span         <= product_last;
                        multiplier   <= side_count;
                        multiplicand <= 20'(magnitude);
                        product      <= '0;
                        count        <= 4'd9;
                        phase        <= SPREAD;
                    end
                end

                SPREAD: begin
                    // |excess| * side_count, then difference * other_count
                    if (multiplier[0])
                        product <= product_last;
                    multiplier   <= multiplier >> 1;
                    multiplicand <= multiplicand << 1;
                    count        <= count - 4'd1;
                    if (count == 4'd0) begin
                        if (!second) begin
                            second       <= 1'b1;
                            spread       <= 18'(product_last);
                            multiplier   <= other_count;
                            multiplicand <= 20'(difference);
                            product      <= '0;
                            count        <= 4'd9;
                        end else begin
                            remainder <= 26'(stretch);
                            divisor   <= 33'(product_last) << 11;
                            quotient  <= '0;
                            count     <= 4'd11;
                            phase     <= PERIOD;
                        end
                    end
                end

                PERIOD: begin
                    if (fits) begin
                        remainder       <= reduced;
                        quotient[count] <= 1'b1;
                    end
                    divisor <= divisor >> 1;
                    count   <= count - 4'd1;
                    if (count == 4'd0) begin
                        phase <= IDLE;
                        known <= 1'b1;
                    end
                end

                PRODUCT: begin
                    if (multiplier[0])
                        product <= product_last;
                    multiplier   <= multiplier >> 1;
                    multiplicand <= multiplicand << 1;
                    count        <= count - 4'd1;
                    if (count == 4'd0) begin
                        remainder <= numerator;
                        divisor   <= 33'(product_last) << 13;
                        quotient  <= '0;
                        count     <= 4'd11;
                        phase     <= SHIFT;
                    end
                end

                SHIFT:
                    if (count == 4'd11 && 34'(remainder) >= 34'(divisor) << 1) begin
                        // beyond 4095 legs no band reaches it: aim at the end
                        distance <= 12'hfff;
                        phase    <= BAND;
                        count    <= 4'd15;
                    end else begin
                        if (fits) begin
                            remainder       <= reduced;
                            quotient[count] <= 1'b1;
                        end
                        divisor <= divisor >> 1;
                        count   <= count - 4'd1;
                        if (count == 4'd0) begin
                            distance <= fits ? quotient | 12'd1 : quotient;
                            phase    <= BAND;
                            count    <= 4'd15;
                        end
                    end

                BAND:
                    // one cycle to form the biased offset, then seven divide steps
                    if (count == 4'd15) begin
                        remainder <= 26'(biased);
                        divisor   <= 33'(period) << 6;
                        quotient  <= '0;
                        count     <= 4'd6;
                    end else begin
                        if (fits) begin
                            remainder       <= reduced;
                            quotient[count] <= 1'b1;
                        end
                        divisor <= divisor >> 1;
                        count   <= count - 4'd1;
                        if (count == 4'd0) begin
                            phase <= FINISH;
                            count <= 4'd3;
                        end
                    end

                FINISH: if (count != 4'd0) begin
                    // legs from the linear landing, two fixed-point steps
                    aim   <= count == 4'd3 ? landing_legs : 7'(8'(landing_legs) + 8'(aim_bow));
                    count <= count - 4'd1;
                end else begin
                    phase <= IDLE;
                    if (!known) begin
                        band_new <= band_old;
                        legs_new <= 7'd60;
                    end else if (band_sum < 8'd64) begin
                        band_new <= '0;
                        legs_new <= 7'd60;
                    end else if (band_sum > 8'd95) begin
                        band_new <= 5'd31;
                        legs_new <= 7'd60;
                    end else begin
                        band_new <= 5'(band_sum - 8'd64);
                        legs_new <= aim > 7'd120 ? 7'd120 : aim;
                    end
                end

                default: phase <= IDLE;
            endcase

            // the band period lands as its division ends, rounded and kept
            // within 40 to 200 legs
            if (phase == PERIOD && count == 4'd0) begin
                logic [12:0] span_legs;
                span_legs = {1'b0, fits ? quotient | 12'd1 : quotient};
                if (below || span_legs < 13'd200)
                    period <= 8'd40;
                else
                    period <= span_legs >= 13'd1480 ? 8'd200 : 8'((13'd124 + span_legs) >> 3);
            end

            // A restore comes only while we are idle. The period is held to
            // the range a measurement gives.
            if (restore) begin
                known <= restore_ok;
                if (restore_ok) begin
                    span   <= restore_span;
                    period <= restore_period < 8'd40 ? 8'd40 : restore_period > 8'd200 ? 8'd200 : restore_period;
                end
            end
        end

    // The fine step grows with the legs switched (about 0.6 of its mean at
    // fine 0 to 1.4 at fine 120), so the work is done on a straightened scale
    // u = f - f * (120 - f) / 320, on which mid-range (60 legs) sits at
    // u = 49. The landing is taken back to legs by f = u + bow(f). Without
    // this an old lock at 86 legs read 9 legs too high and the landing 10 too
    // low.
    function automatic logic [6:0] bow(input logic [6:0] legs);
        logic [6:0]  clipped;
        logic [13:0] square;
        logic [21:0] weighted;
        clipped  = legs > 7'd120 ? 7'd120 : legs;
        square   = 14'(clipped) * 14'(7'd120 - clipped);
        weighted = 22'(square) * 22'd205;
        return 7'(weighted >> 16);
    endfunction

    assign old_bow = bow(legs_old);
    assign aim_bow = bow(aim);

    // y = u_old - 49 +- distance, biased by B/2 and 64 B so that the band
    // division works on a positive number
    always_comb begin
        offset   = 16'(legs_old) - 16'(old_bow) - 16'sd49 + (faster ? -16'(distance) : 16'(distance));
        biased   = 16'(offset + 16'(period >> 1) + (16'(period) << 6));
        landing  = 10'sd49 - 10'(period >> 1) + 10'(remainder[7:0]);
        landing_legs = landing < 0 ? 7'd0 : landing > 10'sd120 ? 7'd120 : 7'(landing);
        band_sum = 8'(band_old) + 8'(quotient[6:0]);
    end

    assign busy = phase != IDLE;
endmodule
