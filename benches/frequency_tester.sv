// Frequency tester of the whole-circuit bench, behavioural and for simulation only.
// After every band code seen at the macro's pins it times a whole number of oscillator periods
// and answers cmp (frequency above the threshold) with cmp_valid. When the search is done it
// times the chosen band at 0.2 V and then at 1.0 V tune, where the tune is left. Every window
// goes to tester.log.
`timescale 1ps/1fs

module frequency_tester #(
    parameter int  PERIODS        = 20,
    parameter real SETTLE_PS      = 2000.0,
    parameter real TUNE_SETTLE_PS = 400.0,
    parameter real THRESHOLD_HZ   = 79.5e9
) (
    input  logic       osc,
    input  logic [2:0] code,
    input  logic       done,
    output logic       cmp,
    output logic       cmp_valid,
    output logic       tune_low,
    output logic       tune_high
);

    integer      log_file;
    int unsigned changes;
    real         settle_ps, tune_settle_ps;
    real         last_change, first_edge, last_edge, frequency;

    initial begin
        changes     = 0;
        last_change = 0.0;
        if (!$value$plusargs("settle_ps=%f", settle_ps)) settle_ps = SETTLE_PS;
        if (!$value$plusargs("tune_settle_ps=%f", tune_settle_ps)) tune_settle_ps = TUNE_SETTLE_PS;
    end

    always @(code or done) begin
        changes     = changes + 1;
        last_change = $realtime;
    end

    // The window opens a wait after the call and settle_ps after the last code change, and starts
    // again if the code moves inside it, so that a late pin is never timed on the old code.
    task automatic measure(input real wait_ps);
        int unsigned seen;
        real         ready, opens;
        ready = $realtime + wait_ps;
        do begin
            opens = last_change + settle_ps > ready ? last_change + settle_ps : ready;
            while ($realtime < opens) begin
                #(opens - $realtime);
                opens = last_change + settle_ps > ready ? last_change + settle_ps : ready;
            end
            seen = changes;
            @(posedge osc);
            first_edge = $realtime;
            repeat (PERIODS) @(posedge osc);
            last_edge = $realtime;
        end while (seen != changes);
        frequency = PERIODS / ((last_edge - first_edge) * 1.0e-12);
    endtask

    task automatic report(input string phase, input int tune_mv);
        $fdisplay(log_file, "%s code %0d tune_mv %0d periods %0d first_s %.6e last_s %.6e frequency_hz %.6e cmp %0d",
                  phase, code, tune_mv, PERIODS, first_edge * 1.0e-12, last_edge * 1.0e-12,
                  frequency, frequency > THRESHOLD_HZ);
        $fflush(log_file);
    endtask

    initial begin
        cmp       = 1'b0;
        cmp_valid = 1'b0;
        tune_low  = 1'b0;
        tune_high = 1'b0;
        log_file  = $fopen("tester.log", "w");

        // one answer for every code the search applies
        // done is unknown until the search's reset, so it is compared with !==.
        while (done !== 1'b1) begin
            @(code or done);
            cmp_valid = 1'b0;
            if (done !== 1'b1) begin
                measure(0.0);
                cmp = frequency > THRESHOLD_HZ;
                report("search", 600);
                cmp_valid = 1'b1;
            end
        end

        // the chosen band at both ends of the tune range
        // The tune moves 100 ps after done, clear of the last code edge. A run in which both
        // moved together stalled in ngspice.
        #(100.0);
        tune_low = 1'b1;
        measure(tune_settle_ps);
        report("range", 200);
        tune_low  = 1'b0;
        tune_high = 1'b1;
        measure(tune_settle_ps);
        report("range", 1000);

        $fdisplay(log_file, "finished code %0d", code);
        $fclose(log_file);
    end

endmodule
