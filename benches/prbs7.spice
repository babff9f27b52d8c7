.subckt prbs7 D rate=5e9 start=0 edge=50p

* BIT CLOCK
vbitclk clock_a 0 pulse(0 1 {start + 0.5/rate} 1p 1p {0.5/rate - 1p} {1/rate})
aclock [clock_a] [clock] prbs_clock_adc
.model prbs_clock_adc adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-13 fall_delay=1e-13)

* LFSR X^7 + X^6 + 1
azero zero prbs_zero
.model prbs_zero d_pulldown
afeedback [q5 q6] feedback prbs_xor
.model prbs_xor d_xor(rise_delay=1e-13 fall_delay=1e-13)
a0 feedback clock zero zero q0 nq0 prbs_dff_one
a1 q0 clock zero zero q1 nq1 prbs_dff
a2 q1 clock zero zero q2 nq2 prbs_dff
a3 q2 clock zero zero q3 nq3 prbs_dff
a4 q3 clock zero zero q4 nq4 prbs_dff
a5 q4 clock zero zero q5 nq5 prbs_dff
a6 q5 clock zero zero q6 nq6 prbs_dff
.model prbs_dff d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model prbs_dff_one d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=1)

* 0 TO 1 V DATA WITH FINITE EDGES
aout [q6] [D] prbs_dac
.model prbs_dac dac_bridge(out_low=0 out_high=1 t_rise={edge} t_fall={edge})
.ends prbs7
