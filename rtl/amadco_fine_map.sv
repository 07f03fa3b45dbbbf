// Leg count to the eight fine stage codes
module amadco_fine_map (
    input  logic [6:0]  legs,
    output logic [31:0] fine
);
    // Stage i gets floor((legs + i) / 8), so the stages differ by at most one
    // leg, the sum is exactly legs and every step adds one leg.
    always_comb
        for (int i = 0; i < 8; i++)
            fine[4*i +: 4] = 4'(legs[6:3]) + 4'({1'b0, legs[2:0]} + 4'(i) >= 4'd8);
endmodule
