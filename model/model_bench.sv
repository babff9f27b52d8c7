// Calibration of the watdrive model by cal_sar at one temperature, then Imod and Ibias over 0 to 70 C.
`timescale 1ns/1ps
`include "model_parameters.svh"

module model_bench;

    localparam real PERIOD = 100.0;           // 10 MHz calibration clock
    localparam real TIMEOUT = 5000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic       cmp, strobe_en, done;
    logic [5:0] code;
    real        celsius = 30.0;
    real        i_p, i_tf, imod, ibias, out;
    real        release_time;

    always #(PERIOD / 2) clk = ~clk;

    cal_sar sar (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .strobe_en(strobe_en), .done(done), .code(code)
    );

    watdrive_model #(`MODEL_PARAMETERS) model (
        .celsius(celsius), .iref(30e-6), .resistor_spread(1.0), .ptat_offset(0.0), .tfcs_offset(0.0),
        .comparator_offset(0.0), .code(code), .strobe(strobe_en & ~clk), .data(1'b1), .cmp(cmp), .compare_margin(),
        .i_p(i_p), .i_tf(i_tf), .imod(imod), .ibias(ibias), .out(out)
    );

    initial begin
        if (!$value$plusargs("celsius=%f", celsius)) $fatal(1, "no +celsius given");

        // RESET, BIAS_OK, SEARCH
        #520 rst_n = 1'b1;
        release_time = $realtime;
        #300 bias_ok = 1'b1;
        fork
            wait (done === 1'b1);
            #(TIMEOUT) $fatal(1, "DONE never rose");
        join_any
        disable fork;
        $display("done_ns = %0.1f", $realtime - release_time);
        $display("code = %0d", code);
        $display("itf_ua = %0.4f", i_tf * 1e6);

        // LAW AT THE HELD CODE
        for (int step = 0; step <= 14; step++) begin
            celsius = 5.0 * step;
            #1;
            $display("law %0d %0.6e %0.6e", 5 * step, imod, ibias);
        end
        $finish;
    end

endmodule
