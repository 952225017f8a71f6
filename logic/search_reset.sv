`timescale 1ns/1ps
// Reset test of band_search in Icarus: outputs that are X or Z after reset
module search_reset;

    localparam real CLOCK_PERIOD_NS = 20.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic       cmp_valid = 1'bx;
    logic [2:0] band;
    logic       done;
    logic       clock_on = 1'b0;

    band_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .cmp_valid(cmp_valid),
        .band(band), .done(done)
    );

    always begin
        #(CLOCK_PERIOD_NS / 2);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    int checks = 0;
    int unknown = 0;
    int wrong = 0;

    // count every output bit that is X or Z, and note a known value other than band 0, done 0
    task automatic sample(input string when);
        logic [3:0] outputs;
        int count;
        outputs = {band, done};
        count = 0;
        for (int index = 0; index < 4; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        checks++;
        unknown += count;
        if (count != 0)
            $display("unknown: %s: band %b, done %b (t = %0.1f ns)", when, band, done, $realtime);
        else if (band !== 3'b000 || done !== 1'b0) begin
            wrong++;
            $display("wrong: %s: band %b, done %b, expected band 000, done 0", when, band, done);
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // reset with no clock, every input unknown
        #5 rst_n = 1'b0;
        #1 sample("reset with no clock and every input x");

        // clock starts in reset, compare inputs still unknown
        clock_on = 1'b1;
        clocks(3);
        #1 sample("reset with the clock running, cmp and cmp_valid x, start x");

        // release with cmp and cmp_valid still unknown
        start = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        clocks(5);
        #1 sample("after release, start low, cmp and cmp_valid x");

        // reset with start, cmp and cmp_valid high
        start = 1'b1;
        cmp = 1'b1;
        cmp_valid = 1'b1;
        clocks(2);
        #3 rst_n = 1'b0;
        #1 sample("reset with start, cmp and cmp_valid high");
        clocks(2);
        #1 sample("held in reset with start high");
        start = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        clocks(4);
        #1 sample("after release with cmp and cmp_valid high");

        // reset in the middle of a search, cmp_valid toggling
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        cmp = 1'b0;
        cmp_valid = 1'b0;
        clocks(4);
        cmp_valid = 1'b1;
        clocks(3);
        cmp = 1'bx;
        cmp_valid = 1'bx;
        #7 rst_n = 1'b0;
        #1 sample("reset in a search, cmp and cmp_valid going x");
        clocks(2);
        @(negedge clk) rst_n = 1'b1;
        clocks(6);
        #1 sample("after release in a search, cmp and cmp_valid x");

        // reset with the clock stopped high
        clock_on = 1'b0;
        #40 rst_n = 1'b0;
        #1 sample("reset with the clock stopped");
        #40 rst_n = 1'b1;
        #1 sample("release with the clock stopped");

        $display("search_reset: %0d samples, %0d unknown bits, %0d wrong values", checks, unknown, wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
