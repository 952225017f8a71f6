// Drives the frequency tester with a known oscillator: 30 % duty, frequency set by code and tune
`timescale 1ps/1fs

module tester_bench;

    logic       osc = 1'b0;
    logic [2:0] code = 3'd0;
    logic       done = 1'bx;
    logic       cmp, cmp_valid, tune_low, tune_high;
    real        frequency_hz;

    frequency_tester #(.SETTLE_PS(100.0), .TUNE_SETTLE_PS(60.0)) tester (
        .osc, .code, .done, .cmp, .cmp_valid, .tune_low, .tune_high
    );

    // oscillator
    always @* begin
        case (code)
            3'd4:    frequency_hz = 78.8e9;
            3'd2:    frequency_hz = 79.9e9;
            3'd3:    frequency_hz = 79.2e9;
            default: frequency_hz = 70.0e9;
        endcase
        if (tune_low)  frequency_hz = 82.3e9;
        if (tune_high) frequency_hz = 77.6e9;
    end

    always begin
        osc = 1'b1;
        #(0.3e12 / frequency_hz);
        osc = 1'b0;
        #(0.7e12 / frequency_hz);
    end

    // search, scripted
    // The code moves once inside the first window, so that window must be timed again.
    initial begin
        #5 done = 1'b0;
        #10 code = 3'd4;
        #150 code = 3'd5;
        #20 code = 3'd4;
        @(posedge cmp_valid) #30 code = 3'd2;
        @(posedge cmp_valid) #30 code = 3'd3;
        @(posedge cmp_valid) #30 begin
            code = 3'd2;
            done = 1'b1;
        end
        @(posedge tune_high) #400 $finish;
    end

    initial #20000 begin
        $display("tester_bench: time-out");
        $finish;
    end

endmodule
