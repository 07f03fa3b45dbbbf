// Window count minus N*W
module amadco_residue (
    input  logic               clk_ref,
    input  logic               clear,
    input  logic               freeze,
    input  logic               start,
    input  logic               stop,
    input  logic               continuous,
    input  logic               wide,
    input  logic [3:0]         n,
    input  logic [14:0]        stamp,
    output logic               done,
    output logic signed [15:0] residue
);
    // start marks the edge at which the codes changed. The stamp pipeline is
    // two cycles deep and the DCO gets one cycle to settle, so the window opens
    // on the stamp seen at age 3 and closes W reference cycles later.
    localparam logic [5:0] OPEN = 6'd3;

    logic [5:0]  age;
    logic        running;
    logic [14:0] first;
    logic [5:0]  width;
    logic [5:0]  close;
    logic [14:0] target;

    assign width  = wide ? 6'd32 : 6'd16;
    assign close  = OPEN + width;
    assign target = 15'(n) * 15'(width);

    always_ff @(posedge clk_ref)
        if (clear) begin
            age     <= '0;
            running <= 1'b0;
            first   <= '0;
            done    <= 1'b0;
            residue <= '0;
        end else if (freeze) begin
            // A stop on the way out of CLOSE must still end the window, or
            // the window closes later across the stopped ring (at a wake, on
            // its very edge) and reads a false residue.
            if (stop) begin
                running <= 1'b0;
                done    <= 1'b0;
            end
        end else begin
            done <= 1'b0;
            if (start) begin
                age     <= 6'd1;
                running <= 1'b1;
            end else if (stop) begin
                running <= 1'b0;
            end else if (running) begin
                age <= age + 6'd1;
                if (age == OPEN)
                    first <= stamp;
                if (age == close) begin
                    residue <= 16'(signed'(stamp - first - target));
                    done    <= 1'b1;
                    if (continuous) begin
                        first <= stamp;
                        age   <= OPEN + 6'd1;
                    end else begin
                        running <= 1'b0;
                    end
                end
            end
        end
endmodule
