// DCO-cycle time stamp of every reference edge
//
// A 12-bit Gray count C of pclk gives whole prescaler cycles and the captured
// Johnson state J the DCO cycles within one, so every reference edge gets the
// stamp 8*C + J and a window count is the difference of two stamps.
module amadco_freq_counter #(
    // Johnson state at which pclk rises
    parameter logic [2:0] PCLK_RISE_J = 3'd0
) (
    input  logic        clk_ref,
    input  logic        reset,
    input  logic        pclk,
    input  logic        strobe,
    input  logic [3:0]  phase,
    output logic [14:0] stamp
);
    // C, the count of pclk edges, moves when the prescaler wraps to J = 0, and
    // its copy taken on the falling pclk edge moves at J = 4, each some time
    // after the DCO edge through the level shifter, the pclk tree and the
    // counter. The strobe samples both on the DCO edge that captured J, so the
    // copy we use is the one whose own update lies furthest from that edge:
    // the main count for J = 2 to 5, the copy (plus one before J = 2) for the
    // rest. That holds for any count delay from two DCO cycles less than the
    // strobe path to three more, where reading C at the strobe alone fails as
    // soon as the count lags at all.
    logic [11:0] count;
    logic [11:0] gray;
    logic [11:0] gray_mid;
    logic [11:0] early;
    logic [11:0] late;
    logic [11:0] early_ref;
    logic [11:0] late_ref;
    logic [3:0]  phase_ref;
    logic [11:0] next;

    function automatic logic [11:0] to_gray(input logic [11:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [11:0] from_gray(input logic [11:0] value);
        logic [11:0] result;
        result[11] = value[11];
        for (int i = 10; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

    // Johnson state 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000 (phase[3:0])
    // decodes to J = 0 to 7; bit 0 changes first.
    function automatic logic [2:0] johnson(input logic [3:0] state);
        logic [2:0] ones;
        ones = 3'(state[0]) + 3'(state[1]) + 3'(state[2]) + 3'(state[3]);
        return state[3] ? 3'd0 - ones : ones;
    endfunction

    // pclk domain
    assign next = count + 12'd1;

    always_ff @(posedge pclk or posedge reset)
        if (reset) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= to_gray(next);
        end

    always_ff @(negedge pclk or posedge reset)
        if (reset) gray_mid <= '0;
        else       gray_mid <= gray;

    // strobe domain
    always_ff @(posedge strobe or posedge reset)
        if (reset) begin
            early <= '0;
            late  <= '0;
        end else begin
            early <= gray;
            late  <= gray_mid;
        end

    // reference domain, one cycle after the strobe
    logic [2:0]  cycle_phase;
    logic [11:0] cycles;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset) begin
            early_ref <= '0;
            late_ref  <= '0;
            phase_ref <= '0;
        end else begin
            early_ref <= early;
            late_ref  <= late;
            phase_ref <= phase;
        end

    assign cycle_phase = johnson(phase_ref) - PCLK_RISE_J;

    always_comb
        case (cycle_phase)
            3'd2, 3'd3, 3'd4, 3'd5: cycles = from_gray(early_ref);
            3'd6, 3'd7:             cycles = from_gray(late_ref);
            default:                cycles = from_gray(late_ref) + 12'd1;
        endcase

    always_ff @(posedge clk_ref or posedge reset)
        if (reset) stamp <= '0;
        else       stamp <= {cycles, cycle_phase};
endmodule
