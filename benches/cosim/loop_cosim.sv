// Loop bench wrapper: the logic with one input and two output vectors for d_cosim
`include "loop_preset.svh"

module loop_cosim (
    input  logic [14:0] din,
    output logic [31:0] fine_out,
    output logic [15:0] ctl_out
);
    // bench inputs
    logic clk_ref_in, reset, bb, pclk_in, strobe_in, gate_ack, dco, model_mode, in_lock, boot, boot_clk;
    logic [3:0] phase_in;
    assign clk_ref_in = din[0];
    assign reset = din[1];
    assign bb = din[2];
    assign pclk_in = din[3];
    assign strobe_in = din[4];
    assign phase_in = din[8:5];
    assign gate_ack = din[9];
    assign dco = din[10];
    assign model_mode = din[11];
    assign in_lock = din[12];
    assign boot = din[13];
    assign boot_clk = din[14];

    // The logic runs through its reset and the preset writes on a fast bench clock, and takes the
    // reference from the edge that starts the ring. The switch comes just after a rising boot edge,
    // with the reference still low, so the logic sees no extra rising edge.
    logic clk_ref, dco_en;
    assign clk_ref = boot && !dco_en ? boot_clk : clk_ref_in;

    // Preset writes through the register port, one a reference cycle, once the logic's own reset
    // sequence has let go of the registers. The last write must leave the logic time to start the
    // ring before the bench's boot clock ends: with nine writes dco_en rises two boot cycles before
    // the 24 that the loop bench gives, so a longer list needs a longer boot.
    localparam int FIRST_WRITE = 8;
    logic [4:0] reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    logic reg_we;
    logic [7:0] step;
    always_ff @(posedge clk_ref or posedge reset)
        if (reset) step <= 8'd0;
        else if (step < 8'(FIRST_WRITE + PRESET_WRITES)) step <= step + 8'd1;

    always_comb begin
        reg_we = 1'b0;
        reg_addr = 5'd0;
        reg_wdata = 16'd0;
        if (step >= 8'(FIRST_WRITE) && step < 8'(FIRST_WRITE + PRESET_WRITES)) begin
            reg_we = 1'b1;
            {reg_addr, reg_wdata} = PRESET[32'(step) - FIRST_WRITE];
            // The ten-cycle transistor run starts in lock: last gear, lock and gate on. Every
            // CONTROL write in the list gets it, wherever it stands.
            if (reg_addr == 5'h10) reg_wdata[2] = in_lock;
        end
    end

    // behavioural prescaler, capture and divider of the settling run, on the DCO clock
    logic [3:0] johnson, captured;
    logic first, strobe_model, fb_next;
    logic [3:0] count;
    logic [2:0] div_p;
    logic div_sync;
    always_ff @(posedge dco)
        johnson <= {johnson[2:0], ~johnson[3]};

    // sampled on a rising edge and again on the falling edge, as the capture block does
    always_ff @(posedge dco)
        first <= clk_ref_in;

    always_ff @(negedge dco) begin
        strobe_model <= first;
        if (first && !strobe_model) captured <= johnson;
    end

    // The count advances on falling DCO edges so that fb_next is steady when the bench's
    // retiming flop samples it on the next rising edge. The modulus follows div_p at once,
    // as the 2/3 chain does. The count restarts at RESTART_COUNT, so the first feedback edge
    // after div_sync comes on the same ring edge as in the transistor divider.
    always_ff @(negedge dco or posedge div_sync)
        if (div_sync) begin
            count <= RESTART_COUNT;
            fb_next <= 1'b0;
        end else if (count + 4'd1 >= 4'd8 + {1'b0, div_p}) begin
            count <= 4'd0;
            fb_next <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count + 4'd1 == (4'd8 + {1'b0, div_p}) >> 1) fb_next <= 1'b0;
        end

    logic pclk, strobe;
    logic [3:0] phase;
    // pclk rises as the ring wraps to state 0000 (J = 0), as the prescaler's does
    assign pclk = model_mode ? ~johnson[3] : pclk_in;
    assign strobe = model_mode ? strobe_model : strobe_in;
    assign phase = model_mode ? captured : phase_in;

    // N steps from PRESET_N to N_NEW on reference edge STEP_CYCLE, counted from 0 at the first
    // clk_ref_in edge after dco_en first rose, and a STEP_CYCLE of 0 keeps PRESET_N. n moves on
    // the falling edge before, so the logic samples N_NEW first on that edge and never sees n
    // move under its own clock edge. The model's N step moves n the same way.
    logic [15:0] ref_edges;
    logic stepped;
    logic [3:0] n;
    always_ff @(posedge clk_ref_in or posedge reset)
        if (reset) ref_edges <= '0;
        else if ((dco_en || ref_edges != '0) && ref_edges != '1) ref_edges <= ref_edges + 16'd1;

    always_ff @(negedge clk_ref_in or posedge reset)
        if (reset) stepped <= 1'b0;
        else if (STEP_CYCLE != 0 && 32'(ref_edges) >= STEP_CYCLE) stepped <= 1'b1;

    assign n = stepped ? N_NEW : PRESET_N;

    logic [4:0] band;
    logic [31:0] fine;
    logic prop_en, ldo_en, gate_en, lock, halted;
    amadco_logic logic_top (
        .clk_ref, .reset, .halt(1'b0), .n, .bb, .pclk, .strobe, .phase, .dco, .gate_ack,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .fine, .dco_en, .prop_en, .ldo_en, .div_sync, .gate_en, .div_p, .lock, .halted
    );

    assign fine_out = fine;
    assign ctl_out = {fb_next, halted, lock, div_p, gate_en, div_sync, ldo_en, prop_en, dco_en, band};
endmodule
