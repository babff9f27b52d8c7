cal_logic in d_cosim with the comparator and an ideal TFCS current

.include ../circuits/cal_logic.spice
.include ../circuits/comparator.spice
.include sg13g2_stdcell.spice

.param iref=30u
* I_TF(c) = itf0/(0.85 + 0.34 c/63), set so that the search must end on code 37
* with the INP load 0.27% above the IREF load
.param itf0={iref*(0.85 + 0.34*37.5/63)/1.0027}

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 355n 0 357n {vdd})
rrst rst_src rst_n 1k
vok ok_src 0 pwl(0 0 605n 0 607n {vdd})
rok ok_src bias_ok 1k

* IDEAL TFCS
* the trim code read back from the outputs, and a 20 ns lag standing in for the loop
bcode code 0 v = (v(c0) > {vdd/2}) + 2*(v(c1) > {vdd/2}) + 4*(v(c2) > {vdd/2})
+ + 8*(v(c3) > {vdd/2}) + 16*(v(c4) > {vdd/2}) + 32*(v(c5) > {vdd/2})
bitf_target itf_target 0 v = itf0/(0.85 + 0.34*v(code)/63)*1e6
rlag itf_target itf_lag 20k
clag itf_lag 0 1p
bitf 0 inp i = v(itf_lag)*1e-6
xmsrc inp vdd vdd vdd sg13_lv_pmos w=9u l=10u ng=1 as=3.1p ad=3.1p ps=18.7u pd=18.7u

* IREF PIN
iiref 0 inn dc {iref}
cpin inn 0 0.5p

* DUT
xcmp vdd 0 inp inn clkc cmp comparator
xsar vdd 0 clk rst_n bias_ok cmp clkc done c0 c1 c2 c3 c4 c5 cal_logic
* trim switch gates of both loops
cg0 c0 0 20f
cg1 c1 0 20f
cg2 c2 0 20f
cg3 c3 0 20f
cg4 c4 0 20f
cg5 c5 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 2.6u
meas tran supply find v(vdd) at=300n
let half = supply/2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_bias_ok when v(bias_ok)=$&half rise=1
meas tran t_first_strobe when v(clkc)=$&half rise=1
meas tran t_sixth_strobe when v(clkc)=$&half rise=6
meas tran t_done when v(done)=$&half rise=1
meas tran clkc_after_done max v(clkc) from=2.2u to=2.6u
meas tran done_final find v(done) at=2.55u
meas tran code_final find v(code) at=2.55u
meas tran code_reset find v(code) at=340n
let done_us = (t_done - t_release)*1e6
let search_us = (t_done - t_first_strobe)*1e6 + 0.15
let strobe_span_us = (t_sixth_strobe - t_first_strobe)*1e6
echo "code_reset = $&code_reset"
echo "code_final = $&code_final"
echo "done_us = $&done_us"
echo "search_us = $&search_us"
echo "done_final = $&done_final"
echo "strobe_span_us = $&strobe_span_us"
echo "clkc_after_done = $&clkc_after_done"
.endc
.end
