// Top of the whole-circuit bench's d_cosim instance, holding the band search and the frequency tester.
// The Icarus shim of d_cosim sorts ports by direction, so every signal travels in one input vector
// and one output vector, whose most significant bit comes first in the A-device's port lists.
`timescale 1ps/1fs

module search_cosim (
    input  logic [8:0] inputs,
    output logic [7:0] outputs
);

    logic       clk, rst_n, start, cmp, cmp_valid;
    logic       osc;
    logic [2:0] code;
    logic [2:0] band;
    logic       done;
    logic       tester_cmp, tester_valid, tune_low, tune_high;

    assign {clk, rst_n, start, cmp, cmp_valid, osc, code} = inputs;
    assign outputs = {band, done, tester_cmp, tester_valid, tune_low, tune_high};

    band_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .cmp       (cmp),
        .cmp_valid (cmp_valid),
        .band      (band),
        .done      (done)
    );

    frequency_tester tester (
        .osc       (osc),
        .code      (code),
        .done      (done),
        .cmp       (tester_cmp),
        .cmp_valid (tester_valid),
        .tune_low  (tune_low),
        .tune_high (tune_high)
    );

endmodule
