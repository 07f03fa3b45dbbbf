// Closed-loop check of amadco_logic around a behavioural DCO, prescaler,
// capture, divider, detector and output gate
`timescale 1ps / 1fs
module loop_tb;
    // behavioural DCO: period = base + band * band_step + legs * leg_step (ps)
    real base = 180.0;
    real band_step = 0.0;
    real leg_step = 0.25;
    real counter_delay = 150.0;
    real strobe_delay = 40.0;
    real ref_offset = 0.0;

    logic        clk_ref = 1'b0;
    logic        reset = 1'b0;
    logic        halt = 1'b0;
    logic [3:0]  n = 4'd12;
    logic        bb = 1'b0;
    logic        bb_now = 1'b0;
    logic        gate_ack = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic        dco = 1'b0;
    logic [3:0]  johnson = '0;
    logic        pclk = 1'b1;
    logic [1:0]  retime = '0;
    logic        strobe_dco = 1'b0;
    logic        strobe = 1'b0;
    logic [3:0]  phase = '0;
    logic [4:0]  divider = '0;
    logic        fb = 1'b0;
    logic        gate_open = 1'b0;
    logic        out;

    wire  [15:0] reg_rdata;
    wire  [4:0]  band;
    wire  [31:0] fine;
    wire         dco_en, prop_en, ldo_en, div_sync, gate_en, lock, halted;
    wire  [2:0]  div_p;

    amadco_logic dut (.*);

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ps: %0s", $time, message);
    endtask

    // reference
    always #2000 clk_ref = ~clk_ref;

    // DCO
    function automatic int legs_of(input logic [31:0] code);
        int total = 0;
        for (int i = 0; i < 8; i++)
            total += code[4*i +: 4];
        return total;
    endfunction

    function automatic real period();
        return base + band * band_step + legs_of(fine) * leg_step + ((prop_en && bb_now) ? leg_step : 0.0);
    endfunction

    always begin
        dco = 1'b0;
        wait (dco_en === 1'b1);
        while (dco_en === 1'b1) begin
            dco = 1'b1;
            #(period() / 2.0);
            dco = 1'b0;
            #(period() / 2.0);
        end
    end

    // prescaler, held at 0000 while the ring is stopped
    always @(posedge dco or negedge dco_en)
        if (!dco_en) johnson <= '0;
        else         johnson <= {johnson[2:0], ~johnson[3]};

    always @(johnson[3]) pclk <= #(counter_delay) ~johnson[3];

    // capture: reference retimed by two DCO flops, state taken on the same edge
    always @(posedge dco) begin
        retime <= {retime[0], clk_ref};
        if (retime[0] && !retime[1])
            phase <= johnson;
        strobe_dco <= retime[0];
    end

    always @(strobe_dco) strobe <= #(strobe_delay) strobe_dco;

    // divider: held by div_sync, fb rises every N DCO cycles after release
    always @(posedge dco or posedge div_sync)
        if (div_sync)                         divider <= '0;
        else if (divider == 5'(div_p) + 5'd7) divider <= '0;
        else                                  divider <= divider + 5'd1;

    always @(posedge dco or posedge div_sync)
        if (div_sync) fb <= 1'b0;
        else          fb <= divider == 5'(div_p) + 5'd7 || divider < 5'((div_p + 8) / 2 - 1);

    // detector: sampled on the reference edge, retimed on the falling edge
    logic ref_shifted = 1'b0;
    always @(clk_ref) ref_shifted <= #(ref_offset) clk_ref;
    always @(posedge ref_shifted) bb_now <= fb;
    always @(negedge clk_ref) bb <= bb_now;

    // output gate, moves in the DCO low phase only
    always @(negedge dco) gate_open <= gate_en;
    always @(negedge dco) gate_ack <= gate_open;
    assign out = dco & gate_open;

    // invariants
    real last_out = 0.0;
    real min_period = 1.0e9;
    always @(posedge out) begin
        if (last_out > 0.0 && $realtime - last_out < min_period)
            min_period = $realtime - last_out;
        last_out = $realtime;
    end
    always @(negedge gate_open) last_out = 0.0;

    logic [2:0] div_p_seen;
    logic [4:0] band_seen;
    always @(posedge clk_ref) begin
        if (gate_open && div_p !== div_p_seen)
            fail("div_p moved with the gate open");
        if (dco_en && band !== band_seen)
            fail("band moved with the ring running");
        if (gate_en && !lock)
            fail("gate_en without lock");
        if (halted && (dco_en || dco))
            fail("halted with the ring running");
        div_p_seen = div_p;
        band_seen = band;
    end

    // exact DCO cycle count at each capture edge against the logic's stamps
    int cycles = 0;
    int captures[$];
    int stamp_errors = 0;
    int stamp_checks = 0;
    logic [14:0] stamp_last;
    logic        stamp_usable = 1'b0;

    always @(posedge dco) begin
        if (retime[0] && !retime[1])
            captures.push_back(cycles);
        cycles++;
    end
    always @(negedge dco_en) captures.delete();

    // after reference edge m the logic holds the stamp of edge m - 2, and the
    // capture of edge m - 1 is the last one made; the reset pin clears the
    // counter while the ring still runs, so no stamp is judged during a reset
    always @(posedge clk_ref) begin
        #1;
        if (dco_en === 1'b1 && captures.size() >= 4 && reset !== 1'b1) begin
            if (stamp_usable) begin
                stamp_checks++;
                if (((int'(dut.stamp) - int'(stamp_last)) & 32767)
                        != captures[captures.size() - 2] - captures[captures.size() - 3])
                    stamp_errors++;
            end
            stamp_usable = 1'b1;
        end else begin
            stamp_usable = 1'b0;
        end
        stamp_last = dut.stamp;
    end

    // reset while running: the gate closes, then the ring stops, and only a
    // cycle later may the codes and the divider move
    logic reset_watch = 1'b0;
    real  ring_stop_time = 0.0;
    always @(negedge dco_en) begin
        ring_stop_time = $realtime;
        if (reset_watch && (gate_open || gate_ack))
            fail("dco_en fell with the gate open");
    end
    always @(band or fine or div_p)
        if (reset_watch && (dco_en !== 1'b0 || $realtime - ring_stop_time < 2000.0))
            fail("codes or divider moved with the ring running");

    // helpers
    task automatic cycles_ref(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic wait_lock(input real limit_us, output real took_us);
        real start = $realtime;
        while (lock !== 1'b1 && $realtime - start < limit_us * 1.0e6)
            @(posedge clk_ref);
        took_us = ($realtime - start) / 1.0e6;
    endtask

    task automatic check_frequency(input string name, input real tolerance = 0.001);
        real first;
        real width;
        int count;
        @(posedge out);
        first = $realtime;
        count = 0;
        repeat (30000 / 50) begin
            @(posedge out);
            count++;
        end
        width = ($realtime - first) / count;
        $display("%0s: N %0d, out period %0.2f ps, band %0d, legs %0d, minimum period %0.1f ps",
                 name, n, width, band, legs_of(fine), min_period);
        if (width < 4000.0 / n * (1.0 - tolerance) || width > 4000.0 / n * (1.0 + tolerance))
            fail($sformatf("%0s: average period %0.2f ps, expected %0.2f", name, width, 4000.0 / n));
    endtask

    // start in lock: P = 1 leg and I = 1/16 leg, so acc moves one step a cycle
    real write_edge = 0.0;
    real start_edge = 0.0;
    logic watch_locked = 1'b0;
    int acc_steps = 0;
    int acc_step_max = 0;
    logic [10:0] acc_seen;
    always @(posedge clk_ref) begin
        #1;
        if (watch_locked) begin
            int change;
            change = int'(dut.acc) - int'(acc_seen);
            if (change < 0)
                change = -change;
            acc_steps++;
            if (change > acc_step_max)
                acc_step_max = change;
            if (change != 1)
                fail($sformatf("acc moved %0d sixteenths in one cycle of the last gear", change));
            if (!lock || !gate_en)
                fail("lock or gate_en dropped after a start in lock");
        end
        acc_seen = dut.acc;
    end
    always @(posedge clk_ref)
        if (reg_we && reg_addr == 5'h10)
            write_edge = $realtime;

    task automatic wait_lock_drop(input real limit_us, output real took_us);
        real start = $realtime;
        while (lock !== 1'b0 && $realtime - start < limit_us * 1.0e6)
            @(posedge clk_ref);
        took_us = ($realtime - start) / 1.0e6;
    endtask

    real took;
    string scenario;
    int preset_band = 6;
    int preset_legs = 99;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            scenario = "lock";
        void'($value$plusargs("counter_delay=%f", counter_delay));
        void'($value$plusargs("leg_step=%f", leg_step));
        void'($value$plusargs("base=%f", base));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_legs=%d", preset_legs));
        // adjacent bands overlap by 40 % of a band unless told otherwise
        if (!$value$plusargs("band_step=%f", band_step))
            band_step = 120.0 * leg_step / 1.4;

        #100 reset = 1'b1;
        cycles_ref(10);
        #500 reset = 1'b0;

        if (scenario == "preset") begin
            // bench start: codes preset through the register port, loop in
            // tracking; writes count from the third cycle after reset release
            cycles_ref(3);
            @(negedge clk_ref);
            reg_we = 1'b1;
            reg_addr = 5'h11;
            reg_wdata = 16'(preset_band);
            @(negedge clk_ref);
            reg_addr = 5'h12;
            reg_wdata = 16'(preset_legs);
            @(negedge clk_ref);
            reg_addr = 5'h10;
            reg_wdata = 16'h0002;
            @(negedge clk_ref);
            reg_we = 1'b0;
            reg_addr = 5'h00;
            wait_lock(0.5, took);
            $display("preset to lock: %0.3f us", took);
            if (!lock)
                fail("no lock within 0.5 us of a preset start");
            else
                check_frequency("preset");
            if (band !== 5'(preset_band))
                fail("preset band not applied");
        end else if (scenario == "locked" || scenario == "locked_off") begin
            // bench start in lock: presets, then start in tracking with the
            // start-in-lock bit; "locked_off" presets codes far off frequency
            cycles_ref(3);
            @(negedge clk_ref);
            reg_we = 1'b1;
            reg_addr = 5'h11;
            reg_wdata = 16'(preset_band);
            @(negedge clk_ref);
            reg_addr = 5'h12;
            reg_wdata = 16'(preset_legs);
            @(negedge clk_ref);
            reg_addr = 5'h10;
            reg_wdata = 16'h0006;
            @(negedge clk_ref);
            reg_we = 1'b0;
            reg_addr = 5'h10;
            @(posedge dco_en);
            start_edge = $realtime;
            #1;
            if (lock !== 1'b1 || gate_en !== 1'b1)
                fail("lock and gate_en not raised with dco_en");
            if (div_sync !== 1'b0 || prop_en !== 1'b1)
                fail("divider not released on the dco_en edge");
            if (!dut.filter.geared_down)
                fail("loop filter not in its last gear");
            if (band !== 5'(preset_band) || legs_of(fine) != preset_legs)
                fail($sformatf("preset codes not applied: band %0d, legs %0d", band, legs_of(fine)));
            if (reg_rdata[2:0] !== 3'b100)
                fail($sformatf("control reads %b", reg_rdata[2:0]));
            $display("write to lock: %0.0f ns", (start_edge - write_edge) / 1000.0);
            if (start_edge - write_edge > 5 * 4000.0)
                fail("start in lock took more than five reference cycles");
            cycles_ref(3);
            if (gate_open !== 1'b1 || gate_ack !== 1'b1)
                fail("output gate not open three cycles after the start");
            if (scenario == "locked") begin
                // the restart leaves up to a DCO period of phase, which P = 1
                // leg takes about 100 cycles to pull in
                watch_locked = 1'b1;
                cycles_ref(250);
                check_frequency("start in lock");
                watch_locked = 1'b0;
                if (!lock)
                    fail("lock dropped after a start in lock on frequency");
                $display("acc steps in lock: %0d, largest %0d", acc_steps, acc_step_max);
                base = base + 10.0;
            end
            wait_lock_drop(1.0, took);
            $display("loss after the start in lock: %0.3f us", took);
            if (lock)
                fail("no loss of lock within 1 us");
            if (gate_en)
                fail("gate enable still high after lock dropped");
            // No gain table was measured, so the loop searches and
            // calibrates before it acquires.
            wait_lock(10.0, took);
            $display("relock after a start in lock: %0.3f us", took);
            if (!lock)
                fail("no relock within 10 us of the loss");
            else
                check_frequency("relocked after a start in lock");
        end else if (scenario == "no_slope") begin
            // fine legs that do nothing: calibration must give up
            wait_lock(6.0, took);
            if (lock)
                fail("locked without a fine slope");
            if (!dut.cal_error)
                fail("cal_error not set");
            $display("no_slope: cal_error %0d, lock %0d", dut.cal_error, lock);
        end else begin
            wait_lock(2.0, took);
            $display("lock from reset: %0.3f us", took);
            if (!lock)
                fail("no lock within 2 us of reset");
            else
                check_frequency("locked");

            if (scenario == "loss") begin
                // the ring jumps 3 % slower: lock must drop, the gate close
                // first, and the loop pull in again by counting
                base = base + 10.0;
                wait (lock == 1'b0);
                if (gate_en)
                    fail("gate enable still high after lock dropped");
                wait_lock(1.0, took);
                $display("relock after a 10 ps step: %0.3f us", took);
                if (!lock)
                    fail("no relock within 1 us of a loss of lock");
                else
                    check_frequency("relocked after loss");
            end

            if (scenario == "reset") begin
                cycles_ref(50);
                #1300;
                reset_watch = 1'b1;
                reset = 1'b1;
                cycles_ref(10);
                reset = 1'b0;
                wait (dco_en === 1'b1);
                reset_watch = 1'b0;
                wait_lock(2.0, took);
                $display("lock after a reset while running: %0.3f us", took);
                if (!lock)
                    fail("no lock within 2 us of a reset while running");
                else
                    check_frequency("locked after reset");
            end

            if (scenario == "manual") begin
                @(negedge clk_ref);
                reg_we = 1'b1;
                reg_addr = 5'h11;
                reg_wdata = 16'd10;
                @(negedge clk_ref);
                reg_addr = 5'h12;
                reg_wdata = 16'd50;
                @(negedge clk_ref);
                reg_addr = 5'h10;
                reg_wdata = 16'h0001;
                @(negedge clk_ref);
                reg_we = 1'b0;
                cycles_ref(20);
                if (lock || band !== 5'd10 || legs_of(fine) != 50 || !dco_en)
                    fail($sformatf("manual codes not held: band %0d, legs %0d", band, legs_of(fine)));
                @(negedge clk_ref);
                reg_we = 1'b1;
                reg_addr = 5'h10;
                reg_wdata = 16'h0000;
                @(negedge clk_ref);
                reg_we = 1'b0;
                wait_lock(2.0, took);
                $display("manual off to lock: %0.3f us", took);
                if (!lock)
                    fail("no lock after manual mode");
            end

            if (scenario == "n_change") begin
                for (int k = 0; k < 4; k++) begin
                    n = k % 2 ? 4'd14 : 4'd8;
                    wait (lock == 1'b0);
                    wait_lock(1.0, took);
                    $display("relock to N %0d: %0.3f us", n, took);
                    if (!lock)
                        fail("no relock within 1 us of an N change");
                    else
                        check_frequency("relocked");
                end
            end

            if (scenario == "halt") begin
                halt = 1'b1;
                wait_lock(0.0, took);
                cycles_ref(12);
                if (!halted)
                    fail("halted not asserted");
                halt = 1'b0;
                wait (halted == 1'b0);
                // the restart leaves up to a DCO period of phase to pull in
                wait_lock(0.2, took);
                $display("wake to lock: %0.0f ns", took * 1000.0);
                if (!lock)
                    fail("no lock within 200 ns of wake");
                else
                    check_frequency("woken", 0.003);

                // N changes while halted: the N-change sequence runs at wake
                halt = 1'b1;
                cycles_ref(12);
                n = 4'd9;
                cycles_ref(4);
                halt = 1'b0;
                wait (halted == 1'b0);
                cycles_ref(30);
                if (lock)
                    fail("locked on the old codes after N changed in halt");
                wait_lock(1.0, took);
                $display("wake with a new N to lock: %0.3f us", took);
                if (!lock)
                    fail("no lock within 1 us of a wake with a new N");
                else
                    check_frequency("woken with new N");
            end
        end

        $display("stamp errors: %0d of %0d", stamp_errors, stamp_checks);
        if (stamp_errors != 0)
            fail("DCO cycle count differs from the exact count");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
