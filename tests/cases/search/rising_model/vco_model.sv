// Test input: a linear stand-in with the ports of vco_model, frequency rising with the code
module vco_model (
    input  logic [2:0] band,
    input  logic [1:0] tail,
    input  real        vtune,
    output real        frequency_hz,
    output real        amplitude_v
);
    `include "vco_params.svh"

    always @(band, tail, vtune) begin
        frequency_hz = BAND0_HZ + STEP_HZ * band - GAIN_HZ_PER_V * (vtune - 0.6);
        amplitude_v = 0.2;
    end
endmodule
