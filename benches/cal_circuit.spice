* CALIBRATION BENCH CIRCUIT
* Shared by the search and the held-code decks. Every device that draws mismatch sits here, ahead
* of each deck's own devices (the search's loads, clock, reset and logic, the held deck's output
* stage in cal_output.spice), so both decks give these devices the same draw.

* REFERENCE CURRENT AT THE PIN
iref 0 iref_pin 30u
rref_out iref_pin 0 50meg
cref_pin iref_pin 0 0.5p

* LOOPS, BIAS CHAIN AND COMPARATOR
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain
xcomparator vdd 0 itf_cal iref_pin clkc cmp comparator

* CODE HOLD
* A kit mux passes the logic's code during the search and the held code for the operating points.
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
