// Register port (writes count from the third cycle after reset release)
module amadco_regs (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic [4:0]         addr,
    input  logic [15:0]        wdata,
    input  logic               we,
    input  logic [4:0]         state,
    input  logic               lock,
    input  logic               halted,
    input  logic               cal_error,
    input  logic               ack_timeout,
    input  logic               n_refused,
    input  logic [4:0]         band,
    input  logic [6:0]         legs,
    input  logic [10:0]        acc,
    input  logic signed [15:0] residue,
    input  logic [3:0]         shift,
    input  logic [5:0]         lock_count,
    input  logic [11:0]        difference,
    input  logic [3:0]         n_active,
    input  logic               cal_valid,
    input  logic               jump_known,
    input  logic [3:0]         n_cal,
    input  logic [7:0]         period,
    input  logic [19:0]        span,
    input  logic               start_taken,
    input  logic               restore_taken,
    output logic [15:0]        rdata,
    output logic               manual,
    output logic               start_request,
    output logic               start_locked,
    output logic               restore_request,
    output logic [4:0]         preset_band,
    output logic [6:0]         preset_legs,
    output logic [3:0]         preset_frac,
    output logic signed [15:0] restore_difference,
    output logic [3:0]         restore_n,
    output logic [7:0]         restore_period,
    output logic [19:0]        restore_span
);
    localparam logic [4:0] STATUS        = 5'h00;
    localparam logic [4:0] BAND          = 5'h01;
    localparam logic [4:0] FINE          = 5'h02;
    localparam logic [4:0] ACC           = 5'h03;
    localparam logic [4:0] RESIDUE       = 5'h04;
    localparam logic [4:0] SHIFT         = 5'h05;
    localparam logic [4:0] LOCK_COUNT    = 5'h06;
    localparam logic [4:0] CAL           = 5'h07;
    localparam logic [4:0] N_ACTIVE      = 5'h08;
    localparam logic [4:0] CONTROL       = 5'h10;
    localparam logic [4:0] SET_BAND      = 5'h11;
    localparam logic [4:0] SET_FINE      = 5'h12;
    localparam logic [4:0] SET_FRAC      = 5'h13;
    localparam logic [4:0] CAL_DIFF      = 5'h14;
    localparam logic [4:0] CAL_N         = 5'h15;
    localparam logic [4:0] CAL_PERIOD    = 5'h16;
    localparam logic [4:0] CAL_SPAN_LOW  = 5'h17;
    localparam logic [4:0] CAL_SPAN_HIGH = 5'h18;

    // writes
    always_ff @(posedge clk_ref)
        if (clear) begin
            manual             <= 1'b0;
            start_request      <= 1'b0;
            start_locked       <= 1'b0;
            restore_request    <= 1'b0;
            preset_band        <= 5'd16;
            preset_legs        <= 7'd60;
            preset_frac        <= 4'd0;
            restore_difference <= '0;
            restore_n          <= 4'd8;
            restore_period     <= '0;
            restore_span       <= '0;
        end else begin
            if (start_taken)
                start_request <= 1'b0;
            if (restore_taken)
                restore_request <= 1'b0;
            if (we)
                case (addr)
                    CONTROL: begin
                        manual       <= wdata[0];
                        start_locked <= wdata[2];
                        if (wdata[1])
                            start_request <= 1'b1;
                        if (wdata[3])
                            restore_request <= 1'b1;
                    end
                    SET_BAND:      preset_band <= wdata[4:0];
                    SET_FINE:      preset_legs <= wdata[6:0] > 7'd120 ? 7'd120 : wdata[6:0];
                    SET_FRAC:      preset_frac <= wdata[3:0];
                    CAL_DIFF:      restore_difference <= wdata;
                    CAL_N:         restore_n <= wdata[3:0];
                    CAL_PERIOD:    restore_period <= wdata[7:0];
                    CAL_SPAN_LOW:  restore_span[15:0] <= wdata;
                    CAL_SPAN_HIGH: restore_span[19:16] <= wdata[3:0];
                    default: ;
                endcase
        end

    // Reads, one cycle after the address. The calibration registers read the
    // calibration in use and are written with the one the next restore loads,
    // so what a product saves from them it writes back to the same addresses.
    always_ff @(posedge clk_ref)
        if (clear)
            rdata <= '0;
        else
            case (addr)
                STATUS:        rdata <= {1'b0, jump_known, cal_valid, n_refused, ack_timeout, cal_error, halted,
                                         lock, 3'd0, state};
                BAND:          rdata <= {11'd0, band};
                FINE:          rdata <= {9'd0, legs};
                ACC:           rdata <= {5'd0, acc};
                RESIDUE:       rdata <= residue;
                SHIFT:         rdata <= {12'd0, shift};
                LOCK_COUNT:    rdata <= {10'd0, lock_count};
                CAL:           rdata <= {cal_error, 3'd0, difference};
                N_ACTIVE:      rdata <= {12'd0, n_active};
                CONTROL:       rdata <= {12'd0, restore_request, start_locked, start_request, manual};
                SET_BAND:      rdata <= {11'd0, preset_band};
                SET_FINE:      rdata <= {9'd0, preset_legs};
                SET_FRAC:      rdata <= {12'd0, preset_frac};
                CAL_DIFF:      rdata <= {4'd0, difference};
                CAL_N:         rdata <= {12'd0, n_cal};
                CAL_PERIOD:    rdata <= {8'd0, period};
                CAL_SPAN_LOW:  rdata <= span[15:0];
                CAL_SPAN_HIGH: rdata <= {12'd0, span[19:16]};
                default:       rdata <= '0;
            endcase
endmodule
