// Real-number model of watdrive's bandgap loops, bias chain, comparator and output stage.
`timescale 1ns/1ps

package watdrive_physics;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;  // V/K
    localparam real KELVIN = 273.15;
    localparam real REFERENCE_CELSIUS = 30.0;
    localparam real TFCS_LN_RATIO = 2.7725887;       // ln 16, eight diodes against 128
    localparam int  MIDDLE_CODE = 32;

    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_OVER_Q * (celsius + KELVIN);
    endfunction

    // trimmed rppd string, R(code, T) = spread (R0 + code R_STEP)(1 + TC1 dT + TC2 dT^2)
    function automatic real trimmed_resistance(input real fixed, input real step, input real tc1, input real tc2,
                                               input real spread, input int code, input real celsius);
        real offset;
        offset = celsius - REFERENCE_CELSIUS;
        return spread * (fixed + step * code) * (1.0 + tc1 * offset + tc2 * offset * offset);
    endfunction
endpackage


// DRAWS OF SPREAD AND OFFSET
package watdrive_draws;
    // rppd sheet resistance from bcs to wcs, 234 to 286 Ohm against 260
    localparam real SPREAD_LOW = 0.9;
    localparam real SPREAD_HIGH = 1.1;
    // Loop offsets, one sigma, from the transistors' mismatch: in the law bench's 20 typical samples
    // at code 28 I_P spreads by 1.75% and I_TF by 1.18%, taken here as one offset beside V_T ln N of
    // each loop (the PTAT one carries all of I_P, the TFCS one 41% of I_TF). They lump every device
    // of each loop, diodes and resistors too. The comparator's figure is the compare bench's 1.48 mV.
    localparam real PTAT_OFFSET_SIGMA = 1.71e-3;
    localparam real TFCS_OFFSET_SIGMA = 2.10e-3;
    localparam real COMPARATOR_OFFSET_SIGMA = 1.48e-3;

    task automatic draw_conditions(inout int seed, output real spread, output real ptat_offset, output real tfcs_offset,
                        output real comparator_offset);
        spread = SPREAD_LOW + (SPREAD_HIGH - SPREAD_LOW) * $dist_uniform(seed, 0, 100000) / 100000.0;
        ptat_offset = PTAT_OFFSET_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0;
        tfcs_offset = TFCS_OFFSET_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0;
        comparator_offset = COMPARATOR_OFFSET_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0;
    endtask
endpackage


// PTAT LOOP
// I_P = (V_T ln N + V_OS + offset) / R_P(code, T), V_OS the systematic part of the amplifier's offset
module ptat_loop_model import watdrive_physics::*; #(
    parameter real R_P_FIXED = 4746.0,
    parameter real R_P_STEP = 30.24,
    parameter real TC1 = 1.6e-4,
    parameter real TC2 = 4.1e-7,
    parameter real PTAT_LN_RATIO = 2.232,
    parameter real PTAT_OFFSET = -3.2e-3    // V
) (
    input  real        celsius,
    input  real        resistor_spread,
    input  real        offset,           // amplifier offset, V
    input  logic [5:0] code,
    output real        current
);
    real r_p;

    always @* begin
        r_p = trimmed_resistance(R_P_FIXED, R_P_STEP, TC1, TC2, resistor_spread, code, celsius);
        current = (thermal_voltage(celsius) * PTAT_LN_RATIO + PTAT_OFFSET + offset) / r_p;
    end
endmodule


// TFCS LOOP
// I_TF = V_BE / R_A + (V_T ln16 + offset) / R_B, with R_A and R_B scaled copies of R_P.
// The diodes carry (V_T ln16) / R_B, so V_BE moves by V_T ln(R_B(32) / R_B) away from the middle code.
module tfcs_loop_model import watdrive_physics::*; #(
    parameter real R_P_FIXED = 4746.0,
    parameter real R_P_STEP = 30.24,
    parameter real TC1 = 1.6e-4,
    parameter real TC2 = 4.1e-7,
    parameter real VBE_0 = 0.7217,        // V at 30 C and the middle code
    parameter real VBE_1 = -1.104e-3,     // V/K
    parameter real VBE_2 = -3.9e-7,       // V/K^2
    parameter real R_A_RATIO = 6.76,
    parameter real R_B_RATIO = 0.911
) (
    input  real        celsius,
    input  real        resistor_spread,
    input  real        offset,
    input  logic [5:0] code,
    output real        current,
    output real        vbe
);
    real r_p, r_p_middle, offset_celsius;

    always @* begin
        r_p = trimmed_resistance(R_P_FIXED, R_P_STEP, TC1, TC2, resistor_spread, code, celsius);
        r_p_middle = trimmed_resistance(R_P_FIXED, R_P_STEP, TC1, TC2, 1.0, MIDDLE_CODE, celsius);
        offset_celsius = celsius - REFERENCE_CELSIUS;
        vbe = VBE_0 + VBE_1 * offset_celsius + VBE_2 * offset_celsius * offset_celsius
              - thermal_voltage(celsius) * $ln(r_p / r_p_middle);
        current = vbe / (R_A_RATIO * r_p) + (thermal_voltage(celsius) * TFCS_LN_RATIO + offset) / (R_B_RATIO * r_p);
    end
endmodule


// BIAS CHAIN
// Imod = M (G_P I_P - G_TF I_TF) and Ibias = Imod / ratio, with the compared TFCS copy beside them.
// The PTAT copy is half the unit's length, so its gain moves with temperature.
module bias_chain_model import watdrive_physics::*; #(
    parameter real GAIN_P = 8.14,
    parameter real GAIN_P_TC = 1.45e-4,     // 1/K
    parameter real GAIN_TF = 0.756,
    parameter real GAIN_CAL = 1.009,
    parameter real GAIN_MOD = 104.8,
    parameter real BIAS_RATIO = 6.04
) (
    input  real celsius,
    input  real i_p,
    input  real i_tf,
    output real difference,
    output real imod,
    output real ibias,
    output real i_cal
);
    always @* begin
        difference = GAIN_P * (1.0 + GAIN_P_TC * (celsius - REFERENCE_CELSIUS)) * i_p - GAIN_TF * i_tf;
        imod = difference > 0.0 ? GAIN_MOD * difference : 0.0;
        ibias = imod / BIAS_RATIO;
        i_cal = GAIN_CAL * i_tf;
    end
endmodule


// COMPARATOR
// Both currents meet equal loads, the compared side half a trim step larger, and the offset adds at the inputs.
module comparator_model #(
    parameter real COMPARE_LOAD = 18.0e3,   // Ohm, IREF side
    parameter real LOAD_RATIO = 1.0027
) (
    input  logic strobe,                    // decision on the rising edge
    input  real  i_cal,
    input  real  iref,
    input  real  offset,                    // V, input referred
    output real  margin,                    // V past the offset
    output logic decision                   // 1 while I_TF is above IREF
);
    initial decision = 1'b0;

    always @* margin = i_cal * COMPARE_LOAD * LOAD_RATIO - iref * COMPARE_LOAD - offset;

    always @(posedge strobe)
        decision <= margin > 0.0;
endmodule


// INPUT BUFFER
// Second order, x'' = wn^2 (u - x) - 2 zeta wn x', stepped after each data edge until it settles.
module input_buffer_model #(
    parameter real BUFFER_DAMPING = 0.95,
    parameter real BUFFER_NATURAL_HZ = 3.5e9,
    parameter real STEP_PS = 0.5
) (
    input  logic data,
    output real  swing                      // -1 to 1
);
    localparam real PI = 3.14159265358979;
    localparam real SETTLED = 1e-4;

    real omega_step, velocity, target;

    initial begin
        omega_step = 2.0 * PI * BUFFER_NATURAL_HZ * STEP_PS * 1e-12;
        swing = -1.0;
        velocity = 0.0;
        forever begin
            @(data);
            target = data ? 1.0 : -1.0;
            // semi-implicit Euler in units of one step, velocity first
            while (data === (target > 0.0) && ($abs(target - swing) > SETTLED || $abs(velocity) > SETTLED)) begin
                velocity = velocity + omega_step * omega_step * (target - swing) - 2.0 * BUFFER_DAMPING * omega_step * velocity;
                swing = swing + velocity;
                #(STEP_PS * 1e-3);
            end
        end
    end
endmodule


// CURRENT SWITCH
// The pair steers all of Imod once the buffer passes two thirds of its swing.
module current_switch_model (
    input  real swing,
    input  real imod,
    output real out
);
    real share;

    always @* begin
        share = 0.5 + 0.75 * swing;
        share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
        out = imod * share;
    end
endmodule


// TOP
module watdrive_model #(
    parameter real R_P_FIXED = 4746.0,
    parameter real R_P_STEP = 30.24,
    parameter real TC1 = 1.6e-4,
    parameter real TC2 = 4.1e-7,
    parameter real PTAT_LN_RATIO = 2.232,
    parameter real PTAT_OFFSET = -3.2e-3,
    parameter real VBE_0 = 0.7217,
    parameter real VBE_1 = -1.104e-3,
    parameter real VBE_2 = -3.9e-7,
    parameter real R_A_RATIO = 6.76,
    parameter real R_B_RATIO = 0.911,
    parameter real GAIN_P = 8.14,
    parameter real GAIN_P_TC = 1.45e-4,
    parameter real GAIN_TF = 0.756,
    parameter real GAIN_CAL = 1.009,
    parameter real GAIN_MOD = 104.8,
    parameter real BIAS_RATIO = 6.04,
    parameter real COMPARE_LOAD = 18.0e3,
    parameter real LOAD_RATIO = 1.0027,
    parameter real BUFFER_DAMPING = 0.95,
    parameter real BUFFER_NATURAL_HZ = 3.5e9
) (
    input  real        celsius,
    input  real        iref,
    input  real        resistor_spread,     // sheet resistance over typical
    input  real        ptat_offset,         // V
    input  real        tfcs_offset,         // V
    input  real        comparator_offset,   // V
    input  logic [5:0] code,
    input  logic       strobe,
    input  logic       data,
    output logic       cmp,
    output real        compare_margin,      // V, positive while the comparator would keep a bit
    output real        i_p,
    output real        i_tf,
    output real        imod,
    output real        ibias,
    output real        out                  // modulation current through the switch
);
    real vbe, difference, i_cal, swing;

    ptat_loop_model #(
        .R_P_FIXED(R_P_FIXED), .R_P_STEP(R_P_STEP), .TC1(TC1), .TC2(TC2),
        .PTAT_LN_RATIO(PTAT_LN_RATIO), .PTAT_OFFSET(PTAT_OFFSET)
    ) ptat (
        .celsius(celsius), .resistor_spread(resistor_spread), .offset(ptat_offset), .code(code), .current(i_p)
    );

    tfcs_loop_model #(
        .R_P_FIXED(R_P_FIXED), .R_P_STEP(R_P_STEP), .TC1(TC1), .TC2(TC2),
        .VBE_0(VBE_0), .VBE_1(VBE_1), .VBE_2(VBE_2), .R_A_RATIO(R_A_RATIO), .R_B_RATIO(R_B_RATIO)
    ) tfcs (
        .celsius(celsius), .resistor_spread(resistor_spread), .offset(tfcs_offset), .code(code),
        .current(i_tf), .vbe(vbe)
    );

    bias_chain_model #(
        .GAIN_P(GAIN_P), .GAIN_P_TC(GAIN_P_TC), .GAIN_TF(GAIN_TF), .GAIN_CAL(GAIN_CAL), .GAIN_MOD(GAIN_MOD), .BIAS_RATIO(BIAS_RATIO)
    ) chain (
        .celsius(celsius), .i_p(i_p), .i_tf(i_tf), .difference(difference), .imod(imod), .ibias(ibias), .i_cal(i_cal)
    );

    comparator_model #(.COMPARE_LOAD(COMPARE_LOAD), .LOAD_RATIO(LOAD_RATIO)) comparator (
        .strobe(strobe), .i_cal(i_cal), .iref(iref), .offset(comparator_offset), .margin(compare_margin),
        .decision(cmp)
    );

    input_buffer_model #(.BUFFER_DAMPING(BUFFER_DAMPING), .BUFFER_NATURAL_HZ(BUFFER_NATURAL_HZ)) buffer (
        .data(data), .swing(swing)
    );

    current_switch_model switch_pair (.swing(swing), .imod(imod), .out(out));
endmodule
