// AMADCO loop logic
//
// Signs: bb = 1 means the feedback edge came early (DCO too fast), and a
// positive residue means more DCO cycles than N*W. Both push the fine leg
// count up, which slows the DCO, and band b is slower for higher b. The loop
// finds a band by binary search, measures the fine gain and the band period,
// pulls the frequency in by counting DCO cycles and then tracks phase on bb.
// Everything runs on clk_ref except the cycle counter on pclk, and the two
// count samples and the halt detector's toggle on strobe.
module amadco_logic (
    input  logic        clk_ref,
    input  logic        reset,
    input  logic        halt,
    input  logic [3:0]  n,
    input  logic        bb,
    input  logic        pclk,
    input  logic        strobe,
    input  logic [3:0]  phase,
    input  logic        dco,
    input  logic        gate_ack,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [4:0]  band,
    output logic [31:0] fine,
    output logic        dco_en,
    output logic        prop_en,
    output logic        ldo_en,
    output logic        div_sync,
    output logic        gate_en,
    output logic [2:0]  div_p,
    output logic        lock,
    output logic        halted
);
    logic               ack_sync;
    logic               ring_stop;
    logic               core_reset;
    logic               hold;
    logic [3:0]         n_sync;
    logic [3:0]         n_last;
    logic [3:0]         n_request;
    logic               n_refused;
    logic [14:0]        stamp;
    logic               window_done;
    logic signed [15:0] residue;
    logic [4:0]         search_trial;
    logic               search_last;
    logic [4:0]         search_found;
    logic signed [15:0] found_residue;
    logic [6:0]         seed_legs;
    logic               seed_ready;
    logic signed [15:0] update_residue;
    logic               measure;
    logic signed [15:0] excess;
    logic               jump;
    logic               jump_known;
    logic               jump_busy;
    logic [4:0]         jump_band;
    logic [6:0]         jump_legs;
    logic [9:0]         low_count;
    logic [9:0]         high_count;
    logic [9:0]         other_count;
    logic [9:0]         side_count;
    logic               step_slower;
    logic               step_faster;
    logic               measured_ok;
    logic               cal_valid;
    logic [3:0]         shift;
    logic [3:0]         mantissa;
    logic [11:0]        difference;
    logic [6:0]         legs;
    logic [10:0]        acc;
    logic               at_top;
    logic               at_bottom;
    logic               geared_down;
    logic               qualified;
    logic               lost;
    logic [5:0]         lock_count;
    logic               halt_request;
    logic               stopped;
    logic               same_n;
    logic               manual;
    logic               start_request;
    logic               start_locked;
    logic               settled_start;
    logic [4:0]         preset_band;
    logic [6:0]         preset_legs;
    logic [3:0]         preset_frac;
    logic [3:0]         n_active;
    logic [4:0]         state;
    logic               cal_error;
    logic               ack_timeout;
    logic               search_init;
    logic               search_step;
    logic               take_low;
    logic               take_high;
    logic               accept;
    logic               forget;
    logic               filter_load;
    logic [10:0]        load_value;
    logic               window_update;
    logic               track;
    logic               track_start;
    logic               wake_start;
    logic               filter_freeze;
    logic               window_start;
    logic               window_stop;
    logic               window_wide;
    logic               window_continuous;
    logic               detect_restart;
    logic               short_count;
    logic               stopping;
    logic               keep_n;
    logic               start_taken;
    logic               restore_request;
    logic               restore;
    logic               restore_ok;
    logic signed [15:0] restore_difference;
    logic [3:0]         restore_n;
    logic [7:0]         restore_period;
    logic [19:0]        restore_span;
    logic [3:0]         n_cal;
    logic [7:0]         period;
    logic [19:0]        span;

    // reset ordering and input synchronizers
    amadco_sync ack_input (.clk(clk_ref), .in(gate_ack), .out(ack_sync));

    amadco_reset_ctl reset_order (
        .clk_ref, .reset, .ack_sync, .ring_stop, .core_reset, .hold
    );

    // N is taken once two samples agree. An N outside 8 to 14 is refused and
    // flagged until the next reset, and the last good N (8 after reset) stays.
    amadco_sync #(.WIDTH(4)) n_input (.clk(clk_ref), .in(n), .out(n_sync));

    always_ff @(posedge clk_ref) begin
        n_last <= n_sync;
        if (core_reset) begin
            n_request <= 4'd8;
            n_refused <= 1'b0;
        end else if (n_sync == n_last) begin
            if (n_sync >= 4'd8 && n_sync <= 4'd14)
                n_request <= n_sync;
            else
                n_refused <= 1'b1;
        end
    end

    // counting
    amadco_freq_counter counter (
        .clk_ref, .reset, .pclk, .strobe, .phase, .stamp
    );

    amadco_residue window (
        .clk_ref,
        .clear(core_reset),
        .freeze(filter_freeze),
        .start(window_start),
        .stop(window_stop),
        .continuous(window_continuous),
        .wide(window_wide),
        .n(n_active),
        .stamp,
        .done(window_done),
        .residue
    );

    amadco_band_search search (
        .clk_ref,
        .clear(core_reset),
        .init(search_init),
        .step(search_step),
        .residue,
        .band,
        .at_top,
        .at_bottom,
        .trial(search_trial),
        .last(search_last),
        .found(search_found),
        .found_residue,
        .step_slower,
        .step_faster
    );

    amadco_gain_cal calibration (
        .clk_ref,
        .clear(core_reset),
        .take_low,
        .take_high,
        .accept,
        .forget,
        .restore,
        .restore_difference,
        .restore_n,
        .residue,
        .n(n_active),
        .measured_ok,
        .restore_ok,
        .valid(cal_valid),
        .shift,
        .mantissa,
        .difference,
        .n_cal,
        .seed_legs,
        .seed_ready
    );

    amadco_band_jump jump_engine (
        .clk_ref,
        .clear(core_reset),
        .measure,
        .excess,
        .low_count,
        .high_count,
        .other_count,
        .side_count,
        .difference,
        .jump,
        .n_old(n_active),
        .n_new(n_request),
        .band_old(band),
        .legs_old(acc[10:4]),
        .restore,
        .restore_ok,
        .restore_span,
        .restore_period,
        .known(jump_known),
        .busy(jump_busy),
        .band_new(jump_band),
        .legs_new(jump_legs),
        .span,
        .period
    );

    amadco_loop_filter filter (
        .clk_ref,
        .clear(core_reset),
        .freeze(filter_freeze),
        .load(filter_load),
        .load_value,
        .window_update,
        .residue(update_residue),
        .shift,
        .mantissa,
        .track,
        .track_start,
        .wake_start,
        .settled_start,
        .bb,
        .legs,
        .fine,
        .acc,
        .at_top,
        .at_bottom,
        .geared_down
    );

    amadco_lock_detect detect (
        .clk_ref,
        .clear(core_reset),
        .freeze(filter_freeze),
        .restart(detect_restart),
        .qualify(track),
        .wake(wake_start),
        .short_count,
        .bb,
        .window_done,
        .residue,
        .acc,
        .qualified,
        .lost,
        .count(lock_count)
    );

    amadco_halt_wake halt_control (
        .clk_ref,
        .reset,
        .clear(core_reset),
        .halt,
        .strobe,
        .dco,
        .stopping,
        .keep_n,
        .n_active,
        .n_request,
        .halt_request,
        .stopped,
        .same_n
    );

    amadco_regs registers (
        .clk_ref,
        .clear(core_reset),
        .addr(reg_addr),
        .wdata(reg_wdata),
        .we(reg_we),
        .state,
        .lock,
        .halted,
        .cal_error,
        .ack_timeout,
        .n_refused,
        .band,
        .legs,
        .acc,
        .residue,
        .shift,
        .lock_count,
        .difference,
        .n_active,
        .cal_valid,
        .jump_known,
        .n_cal,
        .period,
        .span,
        .start_taken,
        .restore_taken(restore),
        .rdata(reg_rdata),
        .manual,
        .start_request,
        .start_locked,
        .restore_request,
        .preset_band,
        .preset_legs,
        .preset_frac,
        .restore_difference,
        .restore_n,
        .restore_period,
        .restore_span
    );

    amadco_sequencer sequencer (
        .clk_ref,
        .reset,
        .ring_stop,
        .core_reset,
        .hold,
        .ack_sync,
        .n_request,
        .halt_request,
        .stopped,
        .same_n,
        .manual,
        .start_request,
        .start_locked,
        .restore_request,
        .preset_band,
        .preset_legs,
        .preset_frac,
        .window_done,
        .residue,
        .search_trial,
        .search_last,
        .search_found,
        .found_residue,
        .seed_legs,
        .seed_ready,
        .jump_known,
        .jump_busy,
        .jump_band,
        .jump_legs,
        .step_slower,
        .step_faster,
        .measured_ok,
        .restore_ok,
        .cal_valid,
        .qualified,
        .lost,
        .geared_down,
        .band,
        .dco_en,
        .prop_en,
        .ldo_en,
        .div_sync,
        .gate_en,
        .div_p,
        .lock,
        .halted,
        .n_active,
        .state,
        .cal_error,
        .ack_timeout,
        .search_init,
        .search_step,
        .take_low,
        .take_high,
        .accept,
        .forget,
        .measure,
        .excess,
        .low_count,
        .high_count,
        .other_count,
        .side_count,
        .jump,
        .filter_load,
        .load_value,
        .window_update,
        .update_residue,
        .track,
        .track_start,
        .wake_start,
        .settled_start,
        .filter_freeze,
        .window_start,
        .window_stop,
        .window_wide,
        .window_continuous,
        .detect_restart,
        .short_count,
        .stopping,
        .keep_n,
        .start_taken,
        .restore
    );
endmodule
