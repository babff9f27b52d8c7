// Calibration records of the watdrive model over seeded draws of resistor spread and offsets.
`timescale 1ns/1ps
`include "model_parameters.svh"

module cal_records import watdrive_draws::*;;

    localparam real PERIOD = 100.0;           // 10 MHz calibration clock
    localparam real IREF = 30e-6;
    localparam real DELIVERED_SHARE = 0.75;   // delivered TFCS copy over a loop branch
    localparam int  DRAWS = 1000;
    localparam int  SEED = 7001;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b1;
    logic       cmp, strobe_en, done;
    logic [5:0] code;
    real        celsius, spread, ptat_offset, tfcs_offset, comparator_offset;
    real        i_p, i_tf, imod, ibias, out;
    real        tf_error_pct, imod_cold, imod_hot;
    real        calibration_celsius [3] = '{0.0, 30.0, 70.0};
    integer     seed;

    always #(PERIOD / 2) clk = ~clk;

    cal_sar sar (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .cmp(cmp),
        .strobe_en(strobe_en), .done(done), .code(code)
    );

    watdrive_model #(`MODEL_PARAMETERS) model (
        .celsius(celsius), .iref(IREF), .resistor_spread(spread), .ptat_offset(ptat_offset),
        .tfcs_offset(tfcs_offset), .comparator_offset(comparator_offset), .code(code),
        .strobe(strobe_en & ~clk), .data(1'b1), .cmp(cmp), .compare_margin(),
        .i_p(i_p), .i_tf(i_tf), .imod(imod), .ibias(ibias), .out(out)
    );

    initial begin
        seed = SEED;
        $display("# draw calibration_celsius spread ptat_offset_mv tfcs_offset_mv comparator_offset_mv code tf_error_pct imod_rise_ma");
        for (int draw = 0; draw < DRAWS; draw++) begin
            draw_conditions(seed, spread, ptat_offset, tfcs_offset, comparator_offset);

            foreach (calibration_celsius[index]) begin
                // CALIBRATION
                celsius = calibration_celsius[index];
                @(posedge clk);
                #(PERIOD * 0.3) rst_n = 1'b0;
                #(PERIOD) rst_n = 1'b1;
                fork
                    wait (done === 1'b1);
                    #5000 $fatal(1, "draw %0d: DONE never rose", draw);
                join_any
                disable fork;
                #1;
                tf_error_pct = 100.0 * (model.GAIN_TF * i_tf / DELIVERED_SHARE - IREF) / IREF;

                // LAW AT THE HELD CODE
                celsius = 0.0;
                #1 imod_cold = imod;
                celsius = 70.0;
                #1 imod_hot = imod;
                $display("record %0d %0.0f %0.5f %0.4f %0.4f %0.4f %0d %0.4f %0.5f", draw, calibration_celsius[index],
                         spread, ptat_offset * 1e3, tfcs_offset * 1e3, comparator_offset * 1e3, code, tf_error_pct,
                         (imod_hot - imod_cold) * 1e3);
            end
        end
        $finish;
    end

endmodule
