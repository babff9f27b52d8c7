// Self-checking testbench for cal_sar against the real-number model's TFCS current and comparator.
`timescale 1ns/1ps
`include "model_parameters.svh"

module cal_sar_tb import watdrive_draws::*;;

    localparam real PERIOD = 100.0;           // 10 MHz calibration clock
    localparam real STROBE_DELAY = 150.0;     // bit change to comparator strobe
    localparam real DONE_LIMIT = 2000.0;      // reset release to DONE
    localparam real IREF = 30e-6;
    localparam int  DRAWS = 200;
    localparam int  SEED = 20261;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       bias_ok;
    logic       strobe_en;
    logic       done;
    logic [5:0] code;
    logic       model_cmp, cmp;

    integer failures = 0;
    integer unknown_outputs = 0;
    logic   watch_unknown = 1'b0;

    // conditions shared by the model and the crossing search
    real celsius = 30.0;
    real iref = IREF;
    real spread = 1.0;
    real ptat_offset = 0.0;
    real tfcs_offset = 0.0;
    real comparator_offset = 0.0;

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .strobe_en(strobe_en), .done(done), .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // MODEL ON THE SAR'S CODE
    // The comparator is strobed by the inverted clock while strobe_en is high.
    watdrive_model #(`MODEL_PARAMETERS) model (
        .celsius(celsius), .iref(iref), .resistor_spread(spread), .ptat_offset(ptat_offset),
        .tfcs_offset(tfcs_offset), .comparator_offset(comparator_offset), .code(code),
        .strobe(strobe_en & ~clk), .data(1'b1), .cmp(model_cmp), .compare_margin(),
        .i_p(), .i_tf(), .imod(), .ibias(), .out()
    );

    // MODEL ON A PROBED CODE
    logic [5:0] probe_code = 6'd0;
    real        probe_margin;

    watdrive_model #(`MODEL_PARAMETERS) oracle (
        .celsius(celsius), .iref(iref), .resistor_spread(spread), .ptat_offset(ptat_offset),
        .tfcs_offset(tfcs_offset), .comparator_offset(comparator_offset), .code(probe_code),
        .strobe(1'b0), .data(1'b1), .cmp(), .compare_margin(probe_margin),
        .i_p(), .i_tf(), .imod(), .ibias(), .out()
    );

    // Highest code at which the TFCS copy is still above IREF, 0 when none is.
    task automatic crossing(output integer result);
        result = 0;
        for (int trial = 0; trial < 64; trial++) begin
            probe_code = trial[5:0];
            #0.001;
            if (probe_margin > 0.0) result = trial;
        end
    endtask

    // COMPARATOR OUTPUT
    logic   stuck = 1'b0;                     // output held at stuck_level in place of the model's
    logic   stuck_level = 1'b0;
    integer strobes = 0;
    real    last_change = 0.0;
    real    strobe_time;

    assign cmp = stuck ? stuck_level : model_cmp;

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

    // Releases reset between edges, waits for DONE and checks the code within one step of the
    // expected one, and the timing.
    integer exact = 0;
    integer searches = 0;

    task automatic run_search(input integer expected, input real bias_delay, input string name);
        real release_time;
        integer start_strobes, error;
        logic [5:0] held;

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

        error = int'(code) - expected;
        check(done === 1'b1, {name, ": DONE never rose"});
        check(!$isunknown(code) && error >= -1 && error <= 1,
              $sformatf("%s: code %0d, expected %0d", name, code, expected));
        searches = searches + 1;
        if (error == 0) exact = exact + 1;
        check(strobes == 6, $sformatf("%s: %0d strobes, expected 6", name, strobes));
        if (bias_delay == 0.0)
            check($realtime - release_time <= DONE_LIMIT,
                  $sformatf("%s: DONE %0.1f ns after release", name, $realtime - release_time));

        // code held after DONE whatever the comparator does
        start_strobes = strobes;
        held = code;
        stuck = 1'b1;
        stuck_level = 1'b0;
        repeat (10) @(negedge clk);
        stuck_level = 1'b1;
        repeat (10) @(negedge clk);
        stuck = 1'b0;
        check(code === held && done === 1'b1, {name, ": code not held after DONE"});
        check(strobes == start_strobes, {name, ": comparator strobed after DONE"});
    endtask

    // TESTS
    integer draw, expected, seed;
    integer seen [64];
    integer codes_seen;

    initial begin
        // reset with every input unknown
        rst_n = 1'b0;
        bias_ok = 1'bx;
        stuck = 1'b1;
        stuck_level = 1'bx;
        #1;
        watch_unknown = 1'b1;
        check(!$isunknown(code) && !$isunknown(done) && !$isunknown(strobe_en), "unknown output in reset");
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;
        stuck = 1'b0;

        // IREF swept so that the crossing visits every code
        foreach (seen[k]) seen[k] = 0;
        for (int step = 0; step < 160; step++) begin
            iref = 20e-6 * (1.0 + 0.8 * step / 159.0);
            crossing(expected);
            seen[expected] = seen[expected] + 1;
            run_search(expected, 0.0, $sformatf("IREF %0.3f uA", iref * 1e6));
        end
        codes_seen = 0;
        foreach (seen[k]) if (seen[k] > 0) codes_seen++;
        check(codes_seen == 64, $sformatf("the IREF sweep reached %0d codes of 64", codes_seen));
        iref = IREF;

        // seeded draws of resistor spread and offsets
        seed = SEED;
        for (draw = 0; draw < DRAWS; draw++) begin
            draw_conditions(seed, spread, ptat_offset, tfcs_offset, comparator_offset);
            crossing(expected);
            run_search(expected, 0.0, $sformatf("draw %0d", draw));
        end
        spread = 1.0;
        ptat_offset = 0.0;
        tfcs_offset = 0.0;
        comparator_offset = 0.0;

        // ends of the trim range and IREF absent
        spread = 0.7;
        crossing(expected);
        check(expected == 63, "low resistance does not reach the top of the range");
        run_search(63, 0.0, "resistance 30% low");
        spread = 1.5;
        crossing(expected);
        check(expected == 0, "high resistance does not reach the bottom of the range");
        run_search(0, 0.0, "resistance 50% high");
        spread = 1.0;
        iref = 0.0;
        run_search(63, 0.0, "IREF absent");
        iref = IREF;

        // comparator stuck at either level
        stuck = 1'b1;
        stuck_level = 1'b0;
        run_search(0, 0.0, "comparator stuck at 0");
        stuck = 1'b1;
        stuck_level = 1'b1;
        run_search(63, 0.0, "comparator stuck at 1");
        stuck = 1'b0;

        // bias_ok late
        crossing(expected);
        run_search(expected, 3000.0, "bias_ok late");

        // bias_ok falling once the search has started leaves it alone
        iref = 27e-6;
        crossing(expected);
        apply_reset();
        rst_n = 1'b1;
        wait (strobes == 2);
        bias_ok = 1'b0;
        wait (done === 1'b1);
        #1;
        check(code >= expected - 1 && code <= expected + 1 && strobes == 6, "search with bias_ok falling during it");
        bias_ok = 1'b1;
        iref = IREF;
        crossing(expected);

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
        wait (done === 1'b1);
        #1;
        check(code >= expected - 1 && code <= expected + 1, "search after the bias_ok pulse");

        // reset in the middle of a search returns to code 32 at once
        iref = 33e-6;
        crossing(expected);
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
        check(code >= expected - 1 && code <= expected + 1 && strobes == 6, "search after a reset in the middle");

        #(PERIOD);
        $display("searches = %0d", searches);
        $display("exact_codes = %0d", exact);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A hung bench still reports.
    initial begin
        #10ms;
        failures = failures + 1;
        $display("FAIL bench timed out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
