// Start-up, acquisition, tracking, halt and N-change sequencing
//
// After reset the LDO settles, a binary search picks the band, windows at fine
// 0 and 120 give the gain and one more four bands away the band period, and
// counting windows pull the frequency in until one reads within a count. The
// divider then restarts and the loop tracks on bb until the lock conditions
// hold. An N change jumps band and fine from the locked codes, and a halt
// stops the ring low with its codes kept. A calibration restored through the
// registers stands in for the measured one, so that a preset start can jump.
module amadco_sequencer (
    input  logic               clk_ref,
    input  logic               reset,
    input  logic               ring_stop,
    input  logic               core_reset,
    input  logic               hold,
    input  logic               ack_sync,
    input  logic [3:0]         n_request,
    input  logic               halt_request,
    input  logic               stopped,
    input  logic               same_n,
    input  logic               manual,
    input  logic               start_request,
    input  logic               start_locked,
    input  logic               restore_request,
    input  logic [4:0]         preset_band,
    input  logic [6:0]         preset_legs,
    input  logic [3:0]         preset_frac,
    input  logic               window_done,
    input  logic signed [15:0] residue,
    input  logic [4:0]         search_trial,
    input  logic               search_last,
    input  logic [4:0]         search_found,
    input  logic signed [15:0] found_residue,
    input  logic [6:0]         seed_legs,
    input  logic               seed_ready,
    input  logic               jump_known,
    input  logic               jump_busy,
    input  logic [4:0]         jump_band,
    input  logic [6:0]         jump_legs,
    input  logic               step_slower,
    input  logic               step_faster,
    input  logic               measured_ok,
    input  logic               restore_ok,
    input  logic               cal_valid,
    input  logic               qualified,
    input  logic               lost,
    input  logic               geared_down,
    output logic [4:0]         band,
    output logic               dco_en,
    output logic               prop_en,
    output logic               ldo_en,
    output logic               div_sync,
    output logic               gate_en,
    output logic [2:0]         div_p,
    output logic               lock,
    output logic               halted,
    output logic [3:0]         n_active,
    output logic [4:0]         state,
    output logic               cal_error,
    output logic               ack_timeout,
    output logic               search_init,
    output logic               search_step,
    output logic               take_low,
    output logic               take_high,
    output logic               accept,
    output logic               forget,
    output logic               measure,
    output logic signed [15:0] excess,
    output logic [9:0]         low_count,
    output logic [9:0]         high_count,
    output logic [9:0]         other_count,
    output logic [9:0]         side_count,
    output logic               jump,
    output logic               filter_load,
    output logic [10:0]        load_value,
    output logic               window_update,
    output logic signed [15:0] update_residue,
    output logic               track,
    output logic               track_start,
    output logic               wake_start,
    output logic               settled_start,
    output logic               filter_freeze,
    output logic               window_start,
    output logic               window_stop,
    output logic               window_wide,
    output logic               window_continuous,
    output logic               detect_restart,
    output logic               short_count,
    output logic               stopping,
    output logic               keep_n,
    output logic               start_taken,
    output logic               restore
);
    // Every exit that moves the ring, the divider or the codes of a running
    // loop goes through CLOSE, which waits for gate_ack to fall. band only
    // changes in STOP, a cycle after dco_en fell. A gate whose acknowledge
    // has not fallen after CLOSE_CYCLES is given up on, as the reset
    // handshake does, and ack_timeout stays set until the next reset. An
    // opened gate whose acknowledge has not risen after CLOSE_CYCLES sets
    // ack_timeout as well, and the next CLOSE then waits its whole bound,
    // since a low acknowledge says nothing about a gate that never answered.
    typedef enum logic [4:0] {
        RESET     = 5'd0,
        LDO       = 5'd1,
        STOP      = 5'd2,
        SET_BAND  = 5'd3,
        SEARCH    = 5'd4,
        CAL_LOW   = 5'd5,
        CAL_HIGH  = 5'd6,
        CAL_CHECK = 5'd7,
        ACQUIRE   = 5'd8,
        TRACK     = 5'd9,
        LOCKED    = 5'd10,
        CLOSE     = 5'd11,
        HALT_STOP = 5'd12,
        HALTED    = 5'd13,
        CAL_ERROR = 5'd14,
        MANUAL    = 5'd15,
        CAL_SEED  = 5'd16,
        CAL_BAND  = 5'd17,
        JUMP      = 5'd18
    } state_t;

    typedef enum logic [2:0] {
        FOR_HALT    = 3'd0,
        FOR_N       = 3'd1,
        FOR_PRESET  = 3'd2,
        FOR_MANUAL  = 3'd3,
        FOR_LOSS    = 3'd4,
        FOR_TIMEOUT = 3'd5,
        FOR_REFUSED = 3'd6
    } reason_t;

    localparam logic [9:0] LDO_CYCLES     = 10'd25;
    localparam logic [3:0] CLOSE_CYCLES   = 4'd8;
    localparam logic [9:0] ACQUIRE_CYCLES = 10'd750;
    localparam logic [10:0] MID_CODE      = 11'(60 * 16);
    localparam logic [10:0] TOP_CODE      = 11'(120 * 16);

    state_t      current, next, resume, resume_next;
    reason_t     reason, reason_next;
    logic [9:0]  timer, timer_next;
    logic [4:0]  target, target_next;
    logic        attempt, attempt_next;
    logic        valid_codes, valid_codes_next;
    logic signed [15:0] seed, seed_next;
    logic signed [15:0] low_residue, low_residue_next;
    logic signed [15:0] high_residue, high_residue_next;
    logic signed [15:0] other_residue, other_residue_next;
    logic [4:0]  cal_band, cal_band_next;
    logic        jumped, jumped_next;
    logic        pending, pending_next;
    logic        preset_locked, preset_locked_next;
    logic [4:0]  band_next;
    logic        dco_en_next, prop_en_next, ldo_en_next, div_sync_next;
    logic        lock_next, gate_next, halted_next, cal_error_next;
    logic        ack_timeout_next;
    logic [3:0]  close_age;
    logic [3:0]  open_age;
    logic        ack_missing;
    logic        gate_closed;
    logic [3:0]  n_active_next;
    logic        start_next, wide_next, continuous_next, short_next;
    logic        steady;
    logic        halt_now;
    logic        change_now;
    logic        in_window;

    assign state      = current;
    assign low_count  = 10'(16'({n_active, 5'd0}) + low_residue);
    assign high_count = 10'(16'({n_active, 5'd0}) + high_residue);

    // band period window: four bands up at fine 0, or four down at fine 120
    // near the top of the range
    assign other_count = 10'(16'({n_active, 5'd0}) + other_residue);
    assign side_count  = cal_band > 5'd23 ? high_count : low_count;
    assign excess      = cal_band > 5'd23 ? other_residue - low_residue : high_residue - other_residue;
    assign div_p = 3'(n_active - 4'd8);

    // the filter registers its step from this, so the seed is offered in STOP
    assign update_residue = current == STOP ? seed : residue;
    assign in_window = residue <= 16'sd1 && residue >= -16'sd1;
    assign gate_closed = !gate_en && ((!ack_sync && !ack_missing) || close_age >= CLOSE_CYCLES);

    // states in which requests are taken
    assign steady = current == CAL_BAND || current == SEARCH || current == CAL_LOW || current == CAL_HIGH || current == ACQUIRE
                 || current == TRACK || current == LOCKED || current == CAL_ERROR || current == MANUAL;
    assign halt_now   = steady && halt_request;
    assign change_now = steady && current != CAL_ERROR && n_request != n_active;

    always_comb begin
        next              = current;
        resume_next       = resume;
        reason_next       = reason;
        timer_next        = timer;
        target_next       = target;
        attempt_next      = attempt;
        valid_codes_next  = valid_codes;
        seed_next         = seed;
        low_residue_next  = low_residue;
        high_residue_next = high_residue;
        other_residue_next = other_residue;
        cal_band_next     = cal_band;
        jumped_next       = jumped;
        pending_next      = 1'b0;
        preset_locked_next = preset_locked;
        band_next         = band;
        dco_en_next       = dco_en;
        prop_en_next      = prop_en;
        ldo_en_next       = ldo_en;
        div_sync_next     = div_sync;
        lock_next         = lock;
        gate_next         = gate_en;
        halted_next       = halted;
        cal_error_next    = cal_error;
        ack_timeout_next  = ack_timeout;
        n_active_next     = n_active;
        start_next        = 1'b0;
        wide_next         = window_wide;
        continuous_next   = window_continuous;
        short_next        = short_count;

        search_init    = 1'b0;
        search_step    = 1'b0;
        take_low       = 1'b0;
        take_high      = 1'b0;
        accept         = 1'b0;
        forget         = 1'b0;
        measure        = 1'b0;
        jump           = 1'b0;
        filter_load    = 1'b0;
        load_value     = MID_CODE;
        window_update  = 1'b0;
        track          = 1'b0;
        track_start    = 1'b0;
        wake_start     = 1'b0;
        settled_start  = 1'b0;
        window_stop    = 1'b0;
        detect_restart = 1'b0;
        keep_n         = 1'b0;
        start_taken    = 1'b0;

        // A calibration restore is taken between measurements, once no halt
        // or N change waits. An accepted one goes along with whatever this
        // state does next. A refused one ends in CAL_ERROR like a failed
        // calibration, and takes a preset start written with it along, so
        // that lock never asserts.
        restore = (steady || current == LDO) && restore_request && !jump_busy && !halt_now && !change_now;

        // requests, in priority order
        if (halt_now) begin
            next        = CLOSE;
            reason_next = FOR_HALT;
        end else if (change_now) begin
            next        = CLOSE;
            reason_next = FOR_N;
        end else if (restore && !restore_ok) begin
            cal_error_next = 1'b1;
            start_taken    = 1'b1;
            next           = CLOSE;
            reason_next    = FOR_REFUSED;
        end else if ((steady || current == LDO) && start_request) begin
            next        = CLOSE;
            reason_next = FOR_PRESET;
            start_taken = 1'b1;
        end else if (steady && manual && current != MANUAL) begin
            next        = CLOSE;
            reason_next = FOR_MANUAL;
        end else begin
            case (current)
                RESET: begin
                    ldo_en_next = 1'b1;
                    timer_next  = '0;
                    next        = LDO;
                end

                LDO: begin
                    timer_next    = timer + 10'd1;
                    n_active_next = n_request;
                    if (timer == LDO_CYCLES) begin
                        search_init      = 1'b1;
                        valid_codes_next = 1'b0;
                        resume_next      = SEARCH;
                        next             = STOP;
                    end
                end

                STOP: begin
                    // ring stopped a cycle ago, band may move now
                    band_next   = resume == SEARCH ? search_trial : target;
                    filter_load = 1'b1;
                    measure     = resume == CAL_SEED;
                    next        = SET_BAND;
                end

                SET_BAND: begin
                    dco_en_next = 1'b1;
                    start_next  = 1'b1;
                    wide_next   = 1'b1;
                    continuous_next = 1'b0;
                    filter_load = 1'b1;
                    next        = resume;
                    case (resume)
                        SEARCH: wide_next = 1'b0;
                        ACQUIRE: begin
                            // after an N change the gain table already holds, so
                            // the jump or the search residue places fine before
                            // the first window
                            if (jumped) begin
                                load_value = {jump_legs, 4'd0};
                            end else begin
                                filter_load   = 1'b0;
                                window_update = 1'b1;
                            end
                            jumped_next = 1'b0;
                        end
                        CAL_BAND: load_value = cal_band > 5'd23 ? TOP_CODE : '0;
                        CAL_SEED: begin
                            filter_load = 1'b0;
                            start_next  = 1'b0;
                        end
                        CAL_LOW: load_value = '0;
                        TRACK: begin
                            // a preset start takes the fraction too, so that the dither
                            // centres the ring between two leg counts; never above the top code
                            load_value       = preset_legs >= 7'd120 ? TOP_CODE : {preset_legs, preset_frac};
                            div_sync_next    = 1'b0;
                            prop_en_next     = 1'b1;
                            continuous_next  = 1'b1;
                            track_start      = 1'b1;
                            detect_restart   = 1'b1;
                            short_next       = 1'b0;
                            valid_codes_next = 1'b1;
                            keep_n           = 1'b1;
                            timer_next       = '0;
                            // Start in lock: last gear, lock and gate on the
                            // edge that starts the ring and the divider. The
                            // lock detector still watches every window.
                            if (preset_locked) begin
                                settled_start = 1'b1;
                                lock_next     = 1'b1;
                                gate_next     = 1'b1;
                                next          = LOCKED;
                            end
                        end
                        MANUAL: begin
                            load_value = {preset_legs, 4'd0};
                            start_next = 1'b0;
                        end
                        default: ;
                    endcase
                end

                SEARCH: if (window_done) begin
                    search_step = 1'b1;
                    if (search_last) begin
                        target_next  = search_found;
                        seed_next    = cal_valid ? found_residue <<< 1 : '0;
                        if (cal_valid)
                            resume_next = ACQUIRE;
                        else
                            resume_next = CAL_LOW;
                        attempt_next = 1'b0;
                        timer_next   = '0;
                    end
                    next = STOP;
                end

                CAL_LOW: if (window_done) begin
                    take_low         = 1'b1;
                    low_residue_next = residue;
                    filter_load = 1'b1;
                    load_value  = TOP_CODE;
                    start_next  = 1'b1;
                    next        = CAL_HIGH;
                end

                CAL_HIGH: if (window_done) begin
                    take_high         = 1'b1;
                    high_residue_next = residue;
                    next      = CAL_CHECK;
                end

                CAL_CHECK: begin
                    filter_load = 1'b1;
                    start_next  = 1'b1;
                    if (measured_ok) begin
                        // a zero or reversed slope gets one more measurement;
                        // a good one is followed by a window on the next band
                        accept        = 1'b1;
                        filter_load   = 1'b0;
                        start_next    = 1'b0;
                        timer_next    = '0;
                        cal_band_next = band;
                        target_next   = band > 5'd23 ? band - 5'd8 : band + 5'd8;
                        resume_next   = CAL_BAND;
                        next          = STOP;
                    end else if (!attempt) begin
                        attempt_next = 1'b1;
                        load_value   = '0;
                        next         = CAL_LOW;
                    end else begin
                        cal_error_next = 1'b1;
                        start_next     = 1'b0;
                        next           = CAL_ERROR;
                    end
                end

                CAL_BAND: if (window_done) begin
                    other_residue_next = residue;
                    target_next = cal_band;
                    resume_next = CAL_SEED;
                    next        = STOP;
                end

                JUMP: if (!jump_busy) begin
                    target_next = jump_band;
                    jumped_next = 1'b1;
                    resume_next = ACQUIRE;
                    timer_next  = '0;
                    next        = STOP;
                end

                CAL_SEED: if (seed_ready) begin
                    filter_load = 1'b1;
                    load_value  = {seed_legs, 4'd0};
                    start_next  = 1'b1;
                    next        = ACQUIRE;
                end

                ACQUIRE: begin
                    timer_next = timer + 10'd1;
                    if (timer >= ACQUIRE_CYCLES) begin
                        reason_next = FOR_TIMEOUT;
                        next        = CLOSE;
                    end else if (pending) begin
                        // the filter's step for this residue is ready now
                        window_update = 1'b1;
                        start_next    = 1'b1;
                    end else if (window_done) begin
                        if (step_slower || step_faster) begin
                            target_next = step_slower ? band + 5'd1 : band - 5'd1;
                            seed_next   = '0;
                            resume_next = ACQUIRE;
                            next        = STOP;
                        end else if (in_window) begin
                            // hand-off: the divider restarts on this edge
                            div_sync_next    = 1'b0;
                            prop_en_next     = 1'b1;
                            start_next       = 1'b1;
                            continuous_next  = 1'b1;
                            track_start      = 1'b1;
                            detect_restart   = 1'b1;
                            short_next       = 1'b0;
                            valid_codes_next = 1'b1;
                            keep_n           = 1'b1;
                            next             = TRACK;
                        end else begin
                            pending_next = 1'b1;
                        end
                    end
                end

                TRACK: begin
                    track      = 1'b1;
                    timer_next = timer + 10'd1;
                    if (lost && !cal_valid) begin
                        // a preset start has no gain table to acquire with
                        search_init      = 1'b1;
                        valid_codes_next = 1'b0;
                        resume_next      = SEARCH;
                        next             = STOP;
                    end else if (lost) begin
                        div_sync_next   = 1'b1;
                        prop_en_next    = 1'b0;
                        start_next      = 1'b1;
                        continuous_next = 1'b0;
                        next            = ACQUIRE;
                    end else if (timer >= ACQUIRE_CYCLES) begin
                        reason_next = FOR_TIMEOUT;
                        next        = CLOSE;
                    end else if (qualified && (geared_down || short_count)) begin
                        lock_next = 1'b1;
                        gate_next = 1'b1;
                        next      = LOCKED;
                    end
                end

                LOCKED: begin
                    track = 1'b1;
                    if (lost) begin
                        reason_next = FOR_LOSS;
                        next        = CLOSE;
                    end
                end

                CLOSE: begin
                    lock_next = 1'b0;
                    gate_next = 1'b0;
                    if (gate_closed) begin
                        if (ack_sync || ack_missing)
                            ack_timeout_next = 1'b1;
                        case (reason)
                            FOR_HALT: begin
                                dco_en_next   = 1'b0;
                                div_sync_next = 1'b1;
                                prop_en_next  = 1'b0;
                                window_stop   = 1'b1;
                                next          = HALT_STOP;
                            end
                            FOR_LOSS: if (!cal_valid) begin
                                search_init      = 1'b1;
                                valid_codes_next = 1'b0;
                                resume_next      = SEARCH;
                                next             = STOP;
                            end else begin
                                div_sync_next   = 1'b1;
                                prop_en_next    = 1'b0;
                                start_next      = 1'b1;
                                continuous_next = 1'b0;
                                wide_next       = 1'b1;
                                timer_next      = '0;
                                next            = ACQUIRE;
                            end
                            FOR_PRESET: begin
                                n_active_next      = n_request;
                                preset_locked_next = start_locked;
                                target_next   = preset_band;
                                resume_next   = TRACK;
                                next          = STOP;
                            end
                            FOR_MANUAL: begin
                                target_next = preset_band;
                                resume_next = MANUAL;
                                next        = STOP;
                            end
                            FOR_REFUSED: begin
                                // the ring keeps its codes, as after a failed calibration
                                div_sync_next = 1'b1;
                                prop_en_next  = 1'b0;
                                next          = CAL_ERROR;
                            end
                            FOR_N: if (cal_valid && valid_codes && jump_known) begin
                                n_active_next = n_request;
                                jump          = 1'b1;
                                next          = JUMP;
                            end else begin
                                n_active_next    = n_request;
                                search_init      = 1'b1;
                                valid_codes_next = 1'b0;
                                resume_next      = SEARCH;
                                next             = STOP;
                            end
                            default: begin
                                // a time-out searches and calibrates again
                                forget           = 1'b1;
                                n_active_next    = n_request;
                                search_init      = 1'b1;
                                valid_codes_next = 1'b0;
                                resume_next      = SEARCH;
                                next             = STOP;
                            end
                        endcase
                    end
                end

                // A ring that never stops keeps us in HALT_STOP with halted
                // low, and a release of halt wakes from there as from HALTED.
                HALT_STOP, HALTED: if (current == HALT_STOP && stopped) begin
                    halted_next = 1'b1;
                    next        = HALTED;
                end else if (!halt_request) begin
                    halted_next = 1'b0;
                    if (cal_error) begin
                        dco_en_next = 1'b1;
                        next        = CAL_ERROR;
                    end else if (valid_codes && same_n) begin
                        // wake: ring and divider restart on the same edge
                        dco_en_next     = 1'b1;
                        div_sync_next   = 1'b0;
                        prop_en_next    = 1'b1;
                        start_next      = 1'b1;
                        wide_next       = 1'b1;
                        continuous_next = 1'b1;
                        track_start     = 1'b1;
                        wake_start      = 1'b1;
                        detect_restart  = 1'b1;
                        short_next      = 1'b1;
                        timer_next      = '0;
                        next            = TRACK;
                    end else if (valid_codes && cal_valid && jump_known) begin
                        // woken for another N: jump from the kept codes
                        n_active_next = n_request;
                        jump          = 1'b1;
                        next          = JUMP;
                    end else begin
                        n_active_next    = n_request;
                        search_init      = 1'b1;
                        valid_codes_next = 1'b0;
                        resume_next      = SEARCH;
                        next             = STOP;
                    end
                end

                MANUAL: begin
                    filter_load = 1'b1;
                    load_value  = {preset_legs, 4'd0};
                    if (!manual) begin
                        search_init      = 1'b1;
                        valid_codes_next = 1'b0;
                        resume_next      = SEARCH;
                        next             = STOP;
                    end else if (preset_band != band) begin
                        target_next = preset_band;
                        resume_next = MANUAL;
                        next        = STOP;
                    end
                end

                default: ;
            endcase
        end

        // every path into STOP drops the ring, every path into CLOSE the gate
        if (next == STOP && current != STOP) begin
            dco_en_next   = 1'b0;
            div_sync_next = 1'b1;
            prop_en_next  = 1'b0;
            window_stop   = 1'b1;
        end
        if (next == CLOSE) begin
            lock_next = 1'b0;
            gate_next = 1'b0;
        end

        // an open gate that never acknowledged
        if (gate_en && ack_missing && open_age >= CLOSE_CYCLES)
            ack_timeout_next = 1'b1;

        // nothing is commanded while a reset waits for the gate
        if (hold) begin
            forget         = 1'b0;
            measure        = 1'b0;
            jump           = 1'b0;
            search_init    = 1'b0;
            search_step    = 1'b0;
            take_low       = 1'b0;
            take_high      = 1'b0;
            accept         = 1'b0;
            filter_load    = 1'b0;
            window_update  = 1'b0;
            track          = 1'b0;
            track_start    = 1'b0;
            settled_start  = 1'b0;
            window_stop    = 1'b0;
            detect_restart = 1'b0;
            keep_n         = 1'b0;
            start_taken    = 1'b0;
            restore        = 1'b0;
        end
    end

    // the wake edge itself must reach the loop filter
    assign filter_freeze = hold || current == CLOSE
                        || ((current == HALT_STOP || current == HALTED) && (next == HALT_STOP || next == HALTED));
    assign stopping      = current == HALT_STOP;

    // status and gate: cleared at once by the reset pin
    always_ff @(posedge clk_ref or posedge reset)
        if (reset) begin
            lock    <= 1'b0;
            gate_en <= 1'b0;
            halted  <= 1'b0;
        end else if (core_reset) begin
            lock    <= 1'b0;
            gate_en <= 1'b0;
            halted  <= 1'b0;
        end else if (!hold) begin
            lock    <= lock_next;
            gate_en <= gate_next;
            halted  <= halted_next;
        end

    always_ff @(posedge clk_ref)
        if (core_reset) begin
            current           <= RESET;
            resume            <= SEARCH;
            reason            <= FOR_N;
            timer             <= '0;
            target            <= 5'd16;
            attempt           <= 1'b0;
            valid_codes       <= 1'b0;
            seed              <= '0;
            low_residue       <= '0;
            high_residue      <= '0;
            other_residue     <= '0;
            cal_band          <= '0;
            jumped            <= 1'b0;
            pending           <= 1'b0;
            preset_locked     <= 1'b0;
            band              <= 5'd16;
            dco_en            <= 1'b0;
            prop_en           <= 1'b0;
            ldo_en            <= 1'b0;
            div_sync          <= 1'b1;
            cal_error         <= 1'b0;
            ack_timeout       <= 1'b0;
            close_age         <= '0;
            open_age          <= '0;
            ack_missing       <= 1'b0;
            n_active          <= 4'd8;
            window_start      <= 1'b0;
            window_wide       <= 1'b0;
            window_continuous <= 1'b0;
            short_count       <= 1'b0;
        end else if (ring_stop) begin
            dco_en            <= 1'b0;
            prop_en           <= 1'b0;
            div_sync          <= 1'b1;
        end else if (!hold) begin
            current           <= next;
            resume            <= resume_next;
            reason            <= reason_next;
            timer             <= timer_next;
            target            <= target_next;
            attempt           <= attempt_next;
            valid_codes       <= valid_codes_next;
            seed              <= seed_next;
            low_residue       <= low_residue_next;
            high_residue      <= high_residue_next;
            other_residue     <= other_residue_next;
            cal_band          <= cal_band_next;
            jumped            <= jumped_next;
            pending           <= pending_next;
            preset_locked     <= preset_locked_next;
            band              <= band_next;
            dco_en            <= dco_en_next;
            prop_en           <= prop_en_next;
            ldo_en            <= ldo_en_next;
            div_sync          <= div_sync_next;
            cal_error         <= cal_error_next;
            ack_timeout       <= ack_timeout_next;
            close_age         <= next != CLOSE ? '0 : close_age + {3'd0, close_age < CLOSE_CYCLES};
            open_age          <= gate_en && ack_missing ? open_age + {3'd0, open_age < CLOSE_CYCLES} : '0;
            if (gate_next && !gate_en)
                ack_missing   <= 1'b1;
            else if (ack_sync || (current == CLOSE && gate_closed))
                ack_missing   <= 1'b0;
            n_active          <= n_active_next;
            window_start      <= start_next;
            window_wide       <= wide_next;
            window_continuous <= continuous_next;
            short_count       <= short_next;
        end
endmodule
