`timescale 1ns/1ps
// Self-checking testbench of band_search around the real-number VCO model
module search_bench;

    localparam real CLOCK_PERIOD_NS = 20.0;
    localparam real TUNE_V = 0.6;
    localparam real PLAIN_TARGET_HZ = 79.5e9;
    localparam int DONE_TIMEOUT_CLOCKS = 4000;
    localparam int HOLD_CLOCKS = 60;

    localparam int POLITE = 0;
    localparam int STICKY = 1;
    localparam int NOISY = 2;
    localparam int CHATTY = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       cmp_valid = 1'b0;
    logic [2:0] band;
    logic       done;

    logic       tester_clk = 1'b0;
    real        tester_period_ns = 13.7;

    real        tune_v = TUNE_V;
    real        frequency_hz, amplitude_v;
    logic [2:0] table_band = 3'd0;
    real        table_frequency_hz, table_amplitude_v;

    band_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .cmp_valid(cmp_valid),
        .band(band), .done(done)
    );

    // the tester's VCO follows the search, the second copy gives the table
    vco_model vco (
        .band(band), .tail(2'd2), .vtune(tune_v),
        .frequency_hz(frequency_hz), .amplitude_v(amplitude_v)
    );
    vco_model table_vco (
        .band(table_band), .tail(2'd2), .vtune(tune_v),
        .frequency_hz(table_frequency_hz), .amplitude_v(table_amplitude_v)
    );

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;
    initial begin
        #3.1;
        forever #(tester_period_ns / 2) tester_clk = ~tester_clk;
    end

    // checks
    int    checks = 0;
    int    failures = 0;
    string corner = "unnamed";
    string case_name = "";

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("miss: %s, %s: %s (band %b, done %b, t = %0.1f ns)",
                     corner, case_name, what, band, done, $realtime);
        end
    endtask

    // tester
    // The tester compares the VCO's frequency at the code that it sees with its threshold and
    // answers after answer_clocks of its own clock. POLITE drops cmp_valid when the code changes,
    // STICKY holds cmp_valid and the old cmp for hold_clocks after the change, NOISY also toggles
    // cmp while cmp_valid is low, and CHATTY pulses both at random.
    real        threshold_hz = PLAIN_TARGET_HZ;
    int         tester_mode = POLITE;
    int         answer_clocks = 3;
    int         hold_clocks = 6;
    logic       tester_restart = 1'b0;
    logic [2:0] tester_code = 3'bxxx;
    int         tester_count = 0;
    logic [2:0] answered_code = 3'bxxx;
    realtime    answered_at = -1.0;
    int         seed = 20261223;

    always @(posedge tester_clk) begin
        if (tester_mode == CHATTY) begin
            cmp <= $random(seed);
            cmp_valid <= $random(seed);
            answered_code <= 3'bxxx;
        end else if (tester_restart || band !== tester_code) begin
            tester_restart <= 1'b0;
            tester_code <= band;
            tester_count <= 0;
            if (tester_mode != STICKY) cmp_valid <= 1'b0;
        end else begin
            tester_count <= tester_count + 1;
            if (tester_mode == STICKY && tester_count == hold_clocks) cmp_valid <= 1'b0;
            if (tester_mode == NOISY && tester_count < answer_clocks) cmp <= $random(seed);
            if (tester_count == answer_clocks + (tester_mode == STICKY ? hold_clocks : 0)) begin
                cmp <= frequency_hz > threshold_hz;
                cmp_valid <= 1'b1;
                answered_code <= tester_code;
                answered_at <= $realtime;
            end
        end
    end

    // decision monitor
    // Every change of band, and the rise of done, is a decision. Outside start and reset, it must
    // follow an answer that the tester raised for the code then applied, after that code was applied.
    logic [2:0] last_band = 3'b000;
    logic       last_done = 1'b0;
    realtime    applied_at = 0.0;
    logic       reset_seen = 1'b0;
    logic       start_at_edge;
    realtime    edge_time;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        start_at_edge = start;
        edge_time = $realtime;
        #1;
        if (!rst_n || reset_seen) begin
            reset_seen = !rst_n;
            applied_at = edge_time;
        end else if (start_at_edge) begin
            applied_at = edge_time;
        end else if (band !== last_band || (done === 1'b1 && last_done !== 1'b1)) begin
            check(answered_code === last_band && answered_at > applied_at,
                  $sformatf("decision on code %b without a fresh compare", last_band));
            applied_at = edge_time;
        end
        last_band = band;
        last_done = done;
    end

    // model table and expected codes
    real frequency_table [0:7];

    task automatic read_table();
        for (int code = 0; code < 8; code++) begin
            table_band = code[2:0];
            #1;
            frequency_table[code] = table_frequency_hz;
            $display("table: %s, band %0d at %0.2f V tune: %0.4f GHz",
                     corner, code, TUNE_V, table_frequency_hz / 1e9);
        end
        case_name = "model table";
        check(frequency_table[0] > 1.0e9, "model frequency of band 0 above 1 GHz");
        for (int code = 1; code < 8; code++)
            check(frequency_table[code] < frequency_table[code - 1],
                  $sformatf("model frequency falls from band %0d to %0d", code - 1, code));
    endtask

    // the largest code above the threshold, or 0 when none of codes 1 to 7 is
    function automatic logic [2:0] expected_code(input real threshold);
        logic [2:0] code;
        code = 3'd0;
        for (int candidate = 1; candidate < 8; candidate++)
            if (frequency_table[candidate] > threshold) code = candidate[2:0];
        return code;
    endfunction

    // stimulus steps
    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1 tester_restart = 1'b1;
        @(negedge clk);
        start = 1'b0;
        check(band === 3'b100 && done === 1'b0, "code 4 and done low after start");
    endtask

    task automatic wait_done(output logic finished);
        int count;
        count = 0;
        while (done !== 1'b1 && count < DONE_TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        #1;
        finished = done === 1'b1;
        check(finished, $sformatf("done within %0d clocks", DONE_TIMEOUT_CLOCKS));
    endtask

    // band and done must hold until the next start, whatever the tester does
    task automatic check_hold(input logic [2:0] code);
        int saved_mode;
        logic held;
        saved_mode = tester_mode;
        held = 1'b1;
        tester_mode = CHATTY;
        repeat (HOLD_CLOCKS) begin
            @(negedge clk);
            if (band !== code || done !== 1'b1) held = 1'b0;
        end
        check(held, $sformatf("band %b and done held for %0d clocks", code, HOLD_CLOCKS));
        tester_mode = saved_mode;
        @(posedge tester_clk);
        @(posedge tester_clk);
    endtask

    task automatic run_search(input string name, input real threshold, input int mode,
                              input int answer, input int hold, input real period);
        logic finished;
        logic [2:0] expected;
        expected = expected_code(threshold);
        case_name = $sformatf("%s at %0.4f GHz", name, threshold / 1e9);
        threshold_hz = threshold;
        tester_mode = mode;
        answer_clocks = answer;
        hold_clocks = hold;
        tester_period_ns = period;
        pulse_start();
        wait_done(finished);
        check(band === expected, $sformatf("band %b expected", expected));
        if (finished) check_hold(band);
    endtask

    // start again after the first decision, with the threshold moved so that the answer differs
    task automatic run_restart(input real first, input real second);
        logic finished;
        int count;
        logic [2:0] expected;
        count = 0;
        expected = expected_code(second);
        case_name = $sformatf("start during a search, %0.4f then %0.4f GHz", first / 1e9, second / 1e9);
        threshold_hz = first;
        tester_mode = POLITE;
        answer_clocks = 4;
        tester_period_ns = 13.7;
        pulse_start();
        while (band === 3'b100 && count < DONE_TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        threshold_hz = second;
        pulse_start();
        wait_done(finished);
        check(band === expected, $sformatf("band %b expected", expected));
    endtask

    // reset after the first decision, then a full search
    task automatic run_reset(input real threshold);
        logic finished;
        int count;
        logic [2:0] expected;
        count = 0;
        expected = expected_code(threshold);
        case_name = $sformatf("reset during a search at %0.4f GHz", threshold / 1e9);
        threshold_hz = threshold;
        tester_mode = POLITE;
        answer_clocks = 4;
        tester_period_ns = 13.7;
        pulse_start();
        while (band === 3'b100 && count < DONE_TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        #7.3 rst_n = 1'b0;
        #1;
        check(band === 3'b000 && done === 1'b0, "band 0 and done low in reset");
        wait_clocks(3);
        @(negedge clk) rst_n = 1'b1;
        wait_clocks(20);
        check(band === 3'b000 && done === 1'b0, "no search after reset without start");
        pulse_start();
        wait_done(finished);
        check(band === expected, $sformatf("band %b expected", expected));
    endtask

    // thresholds: the plain target, one between each pair of adjacent codes, and one beyond each end
    real thresholds [0:9];

    initial begin
        if (!$value$plusargs("corner=%s", corner)) corner = "unnamed";
        read_table();
        thresholds[0] = PLAIN_TARGET_HZ;
        for (int code = 0; code < 7; code++)
            thresholds[code + 1] = (frequency_table[code] + frequency_table[code + 1]) / 2.0;
        thresholds[8] = frequency_table[0] + 1.0e9;
        thresholds[9] = frequency_table[7] - 1.0e9;

        #5 rst_n = 1'b0;
        wait_clocks(2);
        @(negedge clk) rst_n = 1'b1;
        wait_clocks(2);

        for (int index = 0; index < 10; index++) begin
            run_search("polite tester, quick answer", thresholds[index], POLITE, 1, 0, 13.7);
            run_search("polite tester, slow answer", thresholds[index], POLITE, 45, 0, 17.3);
            run_search("tester holding cmp_valid across a code change", thresholds[index], STICKY, 3, 8, 13.7);
            run_search("tester toggling cmp while cmp_valid is low", thresholds[index], NOISY, 6, 0, 7.9);
            run_search("tester on a fast clock", thresholds[index], POLITE, 6, 0, 3.3);
        end

        run_restart(frequency_table[0] + 1.0e9, frequency_table[7] - 1.0e9);
        run_restart(frequency_table[7] - 1.0e9, thresholds[3]);
        run_reset(thresholds[5]);
        run_reset(PLAIN_TARGET_HZ);

        $display("search_bench: %s, %0d checks, %0d failed", corner, checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
