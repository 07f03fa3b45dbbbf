// Power-up reset test: every output of amadco_logic known after reset
`timescale 1ps / 1ps
module reset_tb;
    logic        clk_ref = 1'b0;
    logic        dco = 1'b0;
    logic        reset = 1'bx;
    logic        halt = 1'bx;
    logic [3:0]  n = 4'bx;
    logic        bb = 1'bx;
    logic        gate_ack = 1'bx;
    logic [4:0]  reg_addr = 5'bx;
    logic [15:0] reg_wdata = 16'bx;
    logic        reg_we = 1'bx;
    logic [3:0]  johnson = 4'bx;
    logic        strobe = 1'bx;
    logic [3:0]  phase = 4'bx;
    logic [1:0]  retime = 2'bx;

    wire  [15:0] reg_rdata;
    wire  [4:0]  band;
    wire  [31:0] fine;
    wire         dco_en, prop_en, ldo_en, div_sync, gate_en, lock, halted;
    wire  [2:0]  div_p;
    wire         pclk = ~johnson[3];

    amadco_logic dut (.*);

    // 250 MHz reference and a free-running 3 GHz ring
    always #2000 clk_ref = ~clk_ref;
    always #167 dco = ~dco;

    // prescaler, capture and output gate as plain behaviour
    always @(posedge dco) begin
        johnson <= {johnson[2:0], ~johnson[3]};
        retime  <= {retime[0], clk_ref};
        strobe  <= retime[1];
    end
    always @(posedge strobe) phase <= johnson;
    always @(negedge dco) gate_ack <= gate_en;
    always @(negedge clk_ref) bb <= $urandom_range(1);

    int unknown = 0;
    logic [10:0] seen = '0;

    // an output counts once, however often it is unknown
    task automatic check(input int index, input string name, input logic [31:0] value, input int width);
        logic known;
        known = 1'b1;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                known = 1'b0;
        if (!known && !seen[index]) begin
            seen[index] = 1'b1;
            unknown++;
            $display("unknown output %0s at %0t ps", name, $time);
        end
    endtask

    task automatic check_all;
        check(0, "reg_rdata", 32'(reg_rdata), 16);
        check(1, "band", 32'(band), 5);
        check(2, "fine", fine, 32);
        check(3, "dco_en", 32'(dco_en), 1);
        check(4, "prop_en", 32'(prop_en), 1);
        check(5, "ldo_en", 32'(ldo_en), 1);
        check(6, "div_sync", 32'(div_sync), 1);
        check(7, "gate_en", 32'(gate_en), 1);
        check(8, "div_p", 32'(div_p), 3);
        check(9, "lock", 32'(lock), 1);
        check(10, "halted", 32'(halted), 1);
    endtask

    initial begin
        // X everywhere for three reference cycles with the clocks running
        repeat (3) @(posedge clk_ref);
        #500;
        reset = 1'b1;
        johnson = 4'b0000;
        retime = 2'b00;
        halt = 1'b0;
        n = 4'd12;
        reg_we = 1'b0;
        reg_addr = 5'd0;
        reg_wdata = 16'd0;

        repeat (12) @(posedge clk_ref);
        #1000;
        check_all();
        reset = 1'b0;

        // keep looking while the sequencer starts, reading every register
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge clk_ref);
            reg_addr = 5'(cycle % 20);
            check_all();
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
