// Self-checking testbench for cal_sar with a behavioural comparator.
`timescale 1ns/1ps

module cal_sar_tb;

    localparam real PERIOD = 100.0;           // 10 MHz calibration clock
    localparam real STROBE_DELAY = 150.0;     // bit change to comparator strobe
    localparam real DONE_LIMIT = 2000.0;      // reset release to DONE

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bias_ok;
    logic       cmp;
    logic       strobe_en;
    logic       done;
    logic [5:0] code;

    integer failures = 0;
    integer unknown_outputs = 0;
    logic   watch_unknown = 1'b0;

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .strobe_en(strobe_en), .done(done), .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // BEHAVIOURAL COMPARATOR
    // I_TF falls with the code, so it is above IREF for every code below threshold.
    // The decision is taken on the rising edge of the gated inverted clock and held.
    integer threshold = 32;
    integer stuck = -1;                       // -1 normal, 0 or 1 stuck output
    integer strobes = 0;
    real    last_change = 0.0;
    real    strobe_time;

    always @(code) last_change = $realtime;

    always @(negedge clk) begin
        if (strobe_en === 1'b1) begin
            strobes = strobes + 1;
            strobe_time = $realtime;
            // The MSB trial equals the reset code, so only later bits show a code change.
            if (strobes > 1 && strobe_time - last_change != STROBE_DELAY) begin
                failures = failures + 1;
                $display("FAIL strobe %0.1f ns after the code change at %0.1f ns", strobe_time - last_change, strobe_time);
            end
            if (stuck >= 0) cmp = stuck[0];
            else cmp = (code < threshold);
        end
    end

    // UNKNOWN OUTPUT MONITOR
    always @(clk or code or done or strobe_en) begin
        if (watch_unknown && ($isunknown(code) || $isunknown(done) || $isunknown(strobe_en))) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN output at %0.1f ns: code=%b done=%b strobe_en=%b", $realtime, code, done, strobe_en);
        end
    end

    // HELPERS
    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s at %0.1f ns (code=%0d done=%b)", message, $realtime, code, done);
        end
    endtask

    task automatic apply_reset();
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        check(code === 6'd32, "code not 32 in reset");
        check(done === 1'b0, "done high in reset");
        check(strobe_en === 1'b0, "strobe enabled in reset");
        repeat (3) @(posedge clk);
        strobes = 0;
        #(PERIOD * 0.3);
    endtask

    // Releases reset between edges, waits for DONE and checks the result and timing.
    task automatic run_search(input integer expected, input real bias_delay, input string name);
        real release_time;
        integer start_strobes;

        apply_reset();
        rst_n = 1'b1;
        release_time = $realtime;
        if (bias_delay > 0.0) begin
            bias_ok = 1'b0;
            #(bias_delay);
            check(code === 6'd32 && done === 1'b0 && strobes == 0, {name, ": search began before bias_ok"});
            bias_ok = 1'b1;
        end

        fork
            wait (done === 1'b1);
            #(bias_delay + 5000.0);
        join_any
        disable fork;

        check(done === 1'b1, {name, ": DONE never rose"});
        check(code === expected[5:0], $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(strobes == 6, $sformatf("%s: %0d strobes, expected 6", name, strobes));
        $display("%s: code %0d, DONE %0.1f ns after release", name, code, $realtime - release_time);
        if (bias_delay == 0.0)
            check($realtime - release_time <= DONE_LIMIT,
                  $sformatf("%s: DONE %0.1f ns after release", name, $realtime - release_time));

        // code held after DONE whatever the comparator does
        start_strobes = strobes;
        repeat (20) begin
            @(negedge clk);
            cmp = ~cmp;
        end
        check(code === expected[5:0] && done === 1'b1, {name, ": code not held after DONE"});
        check(strobes == start_strobes, {name, ": comparator strobed after DONE"});
    endtask

    // TESTS
    integer k;

    initial begin
        // reset with every input unknown
        rst_n = 1'b0;
        bias_ok = 1'bx;
        cmp = 1'bx;
        #1;
        watch_unknown = 1'b1;
        check(!$isunknown(code) && !$isunknown(done) && !$isunknown(strobe_en), "unknown output in reset");
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;
        cmp = 1'b0;

        // every code from 0 to 63
        stuck = -1;
        for (k = 1; k <= 64; k = k + 1) begin
            threshold = k;
            run_search(k - 1, 0.0, $sformatf("threshold %0d", k));
        end

        // comparator stuck at either level
        stuck = 0;
        run_search(0, 0.0, "comparator stuck at 0");
        stuck = 1;
        run_search(63, 0.0, "comparator stuck at 1");
        stuck = -1;

        // bias_ok late
        threshold = 45;
        run_search(44, 3000.0, "bias_ok late");

        // a one-clock bias_ok pulse must not start the search
        apply_reset();
        bias_ok = 1'b0;
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD * 0.3) bias_ok = 1'b1;
        #(PERIOD) bias_ok = 1'b0;
        repeat (10) @(posedge clk);
        #1;
        check(done === 1'b0 && code === 6'd32 && strobe_en === 1'b0, "one-clock bias_ok pulse started the search");
        bias_ok = 1'b1;
        threshold = 20;
        wait (done === 1'b1);
        #1;
        check(code === 6'd19, "search after the bias_ok pulse");

        // reset in the middle of a search returns to code 32 at once
        threshold = 7;
        apply_reset();
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #(PERIOD * 0.2);
        rst_n = 1'b0;
        #1;
        check(code === 6'd32 && done === 1'b0, "asynchronous reset during the search");
        repeat (2) @(posedge clk);
        strobes = 0;
        rst_n = 1'b1;
        wait (done === 1'b1);
        #1;
        check(code === 6'd6 && strobes == 6, "search after a reset in the middle");

        #(PERIOD);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A hung bench still reports.
    initial begin
        #1ms;
        failures = failures + 1;
        $display("FAIL bench timed out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
