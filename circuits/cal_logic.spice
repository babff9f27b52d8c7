.subckt cal_logic VDD VSS CLK RST_N BIAS_OK CMP CLKC DONE C0 C1 C2 C3 C4 C5

* INPUT BUFFERS
xbclk clk_buf CLK VDD VSS sg13g2_buf_1
xbrst rst_buf RST_N VDD VSS sg13g2_buf_1
xbok ok_buf BIAS_OK VDD VSS sg13g2_buf_1
xbcmp cmp_buf CMP VDD VSS sg13g2_buf_1

* ANALOG TO DIGITAL
* One threshold at mid-rail, so a slow edge gives no unknown state and the RTL never sees x on its clock.
ain [clk_buf rst_buf ok_buf cmp_buf] [clk_d rst_d ok_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* CAL_SAR IN ICARUS
* The deck that instances this block gives the cal_sar model, because it knows where the build is.
asar [clk_d rst_d ok_d cmp_d] [strobe_d done_d c5_d c4_d c3_d c2_d c1_d c0_d] cal_sar

* DIGITAL TO ANALOG
* 1.2 V swing into the kit buffers, which restore the edges to the VDD level
aout [strobe_d done_d c5_d c4_d c3_d c2_d c1_d c0_d] [strobe_a done_a c5_a c4_a c3_a c2_a c1_a c0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* COMPARATOR CLOCK
* CLKC is the inverted clock while strobe_a is high, so the comparator evaluates on the falling edge
* in the second clock of each bit. strobe_a changes just after a rising edge, while the gate is held low.
xgate CLKC clk_buf strobe_a VDD VSS sg13g2_nor2b_1

* OUTPUT DRIVERS
* each code bit drives the trim switch gates of both loops
xbdone DONE done_a VDD VSS sg13g2_buf_1
xbc0 C0 c0_a VDD VSS sg13g2_buf_2
xbc1 C1 c1_a VDD VSS sg13g2_buf_2
xbc2 C2 c2_a VDD VSS sg13g2_buf_2
xbc3 C3 c3_a VDD VSS sg13g2_buf_2
xbc4 C4 c4_a VDD VSS sg13g2_buf_2
xbc5 C5 c5_a VDD VSS sg13g2_buf_2

* WIRING
xcwclkc CLKC VSS cparasitic c=10f
xcwcmp CMP VSS cparasitic c=5f
.ends cal_logic
