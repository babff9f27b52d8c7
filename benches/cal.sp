watdrive calibration bench
.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/comparator.spice
.include ../circuits/cal_logic.spice
.include ../circuits/core.spice
.include ../circuits/bias_sink.spice
.include ../circuits/cascode_bias.spice
.include vcsel.spice
.include cml_source.spice
.include sg13g2_stdcell.spice

.param hold=0 held0=0 held1=0 held2=0 held3=0 held4=0 held5=0

* SUPPLIES, 1 US RAMP, RESET RELEASED DURING THE RAMP
vdd vdd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vdd33})
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u 1)
brst rst_level 0 v = v(rst_src) * v(vdd)
xrstbuf rst_n rst_level vdd 0 sg13g2_buf_1

* 10 MHZ CLOCK THROUGH A KIT CELL
vclk clk_src 0 pulse(0 1 50n 0.3n 0.3n 49.7n 100n)
bclk clk_level 0 v = v(clk_src) * v(vdd)
xclkbuf clk clk_level vdd 0 sg13g2_buf_2

* REFERENCE CURRENT AT THE PIN
iref 0 iref_pin 30u
rref_out iref_pin 0 50meg
cref_pin iref_pin 0 0.5p

* LOOPS, BIAS CHAIN, COMPARATOR AND LOGIC
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain
xcomparator vdd 0 itf_cal iref_pin clkc cmp comparator
xlogic vdd 0 clk rst_n bias_ok cmp clkc done c0 c1 c2 c3 c4 c5 cal_logic

* CODE HOLD
* A kit mux passes the logic's code during the search and a held code for the operating points
* at 0 and 70 C, which a second ngspice run of this same netlist takes after the search.
vhold hold_src 0 {hold*vdd}
vheld0 held_src0 0 {held0*vdd}
vheld1 held_src1 0 {held1*vdd}
vheld2 held_src2 0 {held2*vdd}
vheld3 held_src3 0 {held3*vdd}
vheld4 held_src4 0 {held4*vdd}
vheld5 held_src5 0 {held5*vdd}
xmux0 t0 c0 held_src0 hold_src vdd 0 sg13g2_mux2_1
xmux1 t1 c1 held_src1 hold_src vdd 0 sg13g2_mux2_1
xmux2 t2 c2 held_src2 hold_src vdd 0 sg13g2_mux2_1
xmux3 t3 c3 held_src3 hold_src vdd 0 sg13g2_mux2_1
xmux4 t4 c4 held_src4 hold_src vdd 0 sg13g2_mux2_1
xmux5 t5 c5 held_src5 hold_src vdd 0 sg13g2_mux2_1

* OUTPUT STAGE WITH STATIC DATA
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink

* PAD, BOND WIRE AND LASER
cpad out 0 200f
vout_probe bond out 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel

.control
save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) @n.xchain.xmtd.nsg13_lv_pmos[ids]
tran 1n 3.2u 0 2n

* SEARCH
meas tran done_at when v(done)=0.6 rise=1
let done_us = (done_at - 0.5e-6) * 1e6
meas tran bit0 find v(t0) at=3.1e-6
meas tran bit1 find v(t1) at=3.1e-6
meas tran bit2 find v(t2) at=3.1e-6
meas tran bit3 find v(t3) at=3.1e-6
meas tran bit4 find v(t4) at=3.1e-6
meas tran bit5 find v(t5) at=3.1e-6
let code = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6) + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6)

* DELIVERED TFCS COPY AGAINST IREF
meas tran itf avg @n.xchain.xmtd.nsg13_lv_pmos[ids] from=3.0e-6 to=3.2e-6
let tf_error_pct = 100 * (abs(itf) - 30e-6) / 30e-6
let itf_ua = abs(itf) * 1e6

echo "done_us = $&done_us"
echo "code = $&code"
echo "itf_ua = $&itf_ua"
echo "tf_error_pct = $&tf_error_pct"
.endc
.end
