// Model table and band search at one corner, read by benches/model.py
`timescale 1ns / 1ps

module model_bench;

    localparam int TAIL_CODE = 2;
    localparam real CENTRE_V = 0.6;
    localparam int ANSWER_CLOCKS = 5;

    real target_hz;

    logic [2:0] band;
    logic [1:0] tail = TAIL_CODE;
    real vtune;
    real frequency_hz, amplitude_v;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic cmp = 1'b0;
    logic cmp_valid = 1'b0;
    logic [2:0] search_band;
    logic done;
    logic searching = 1'b0;
    logic [2:0] table_band = 3'd0;

    vco_model model (
        .band(band), .tail(tail), .vtune(vtune),
        .frequency_hz(frequency_hz), .amplitude_v(amplitude_v)
    );

    band_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .cmp_valid(cmp_valid),
        .band(search_band), .done(done)
    );

    assign band = searching ? search_band : table_band;

    // 50 MHz
    always #10 clk = ~clk;

    // tester: drops valid at each code change and answers a few clocks later
    always @(search_band) begin
        if (searching) begin
            cmp_valid = 1'b0;
            repeat (ANSWER_CLOCKS) @(posedge clk);
            #1 cmp = frequency_hz > target_hz;
            #1 cmp_valid = 1'b1;
        end
    end

    initial begin
        if (!$value$plusargs("target_hz=%f", target_hz)) target_hz = 79.5e9;
        vtune = CENTRE_V;
        #1;

        // table
        for (int code = 0; code < 8; code++) begin
            table_band = code;
            for (int step = 0; step <= 16; step++) begin
                vtune = 0.2 + 0.05 * step;
                #1 $display("MODEL %0d %.3f %.6e %.6e", code, vtune, frequency_hz, amplitude_v);
            end
        end

        // search at 0.6 V
        vtune = CENTRE_V;
        searching = 1'b1;
        #25 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        fork
            begin
                wait (done);
                $display("SEARCH %0d done", search_band);
            end
            begin
                #100000 $display("SEARCH %0d timeout", search_band);
            end
        join_any
        $finish;
    end

endmodule
