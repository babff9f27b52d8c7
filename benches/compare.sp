comparator offset and resolve time at 10 MHz

.include ../circuits/comparator.spice
.include sg13g2_stdcell.spice

.param iref=30u
.param step=0.022

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 10 MHz with 0.5 ns edges, inverted by the same gate that drives CLKC in cal_logic
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
xgate clkc clk vdd vdd 0 sg13g2_nor2b_1

* IREF PIN
iiref 0 inn dc {iref}
cpin inn 0 0.5p

* ITF_CAL
* four trim steps either side for 2 us, beyond any offset, then a ramp from -2% to +2% and back, 0.04% a strobe
iitf 0 itf pwl(0 {iref*(1-step)} 300n {iref*(1-step)} 300.1n {iref*(1+step)} 500n {iref*(1+step)} 500.1n {iref*(1-step)}
+ 700n {iref*(1-step)} 700.1n {iref*(1+step)} 900n {iref*(1+step)} 900.1n {iref*(1-step)}
+ 2u {iref*0.98} 12u {iref*1.02} 22u {iref*0.98})
vitf itf inp 0
* drain of the mirror device that sources ITF_CAL (90 um2, off here)
xmsrc inp vdd vdd vdd sg13_lv_pmos w=9u l=10u ng=1 as=3.1p ad=3.1p ps=18.7u pd=18.7u
xcw inp 0 cparasitic c=20f

* DUT
xdut vdd 0 inp inn clkc outp comparator
* next stage is the cal_logic input buffer
xload cmp_buf outp vdd 0 sg13g2_buf_1

* DECISION AS CAL_SAR READS IT
* sampled on the rising clock edge after the strobe, so a glitch on OUTP cannot pass for a decision
asample [clk cmp_buf] [clk_d cmp_d] sample_in
.model sample_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
aff cmp_d clk_d NULL NULL decision_d NULL sampler
.model sampler d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
adecision [decision_d] [decision] sample_out
.model sample_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 22u
meas tran supply find v(vdd) at=100n
meas tran pin_v find v(inn) at=1.9u
meas tran supply_current avg i(vdd) from=1u to=2u
let supply_ua = -supply_current*1e6
let half = supply/2
meas tran t_clk_up when v(clkc)=$&half rise=1 from=350n
meas tran t_out_up when v(outp)=$&half rise=1 from=350n
meas tran t_clk_dn when v(clkc)=$&half rise=1 from=550n
meas tran t_out_dn when v(outp)=$&half fall=1 from=550n
let resolve_up = (t_out_up - t_clk_up)*1e9
let resolve_dn = (t_out_dn - t_clk_dn)*1e9
let resolve_ns = resolve_up
if resolve_dn > resolve_up
  let resolve_ns = resolve_dn
end
meas tran t_trip_up when v(decision)=0.5 rise=1 from=2.2u
meas tran t_trip_dn when v(decision)=0.5 fall=1 from=12u
let t_before_up = t_trip_up - 60n
let t_before_dn = t_trip_dn - 60n
meas tran t_clk_trip_up when v(clkc)=$&half rise=1 from=$&t_before_up
meas tran t_clk_trip_dn when v(clkc)=$&half rise=1 from=$&t_before_dn
meas tran t_out_trip_up when v(outp)=$&half rise=1 from=$&t_clk_trip_up
meas tran t_out_trip_dn when v(outp)=$&half fall=1 from=$&t_clk_trip_dn
let resolve_trip_ns = (t_out_trip_up - t_clk_trip_up)*1e9
if (t_out_trip_dn - t_clk_trip_dn)*1e9 > resolve_trip_ns
  let resolve_trip_ns = (t_out_trip_dn - t_clk_trip_dn)*1e9
end
meas tran t_first_up when v(outp)=$&half rise=1 from=2.2u
meas tran t_first_dn when v(outp)=$&half fall=1 from=12u
let outp_lead_ns = (t_clk_trip_up - t_first_up)*1e9
if (t_clk_trip_dn - t_first_dn)*1e9 > outp_lead_ns
  let outp_lead_ns = (t_clk_trip_dn - t_first_dn)*1e9
end
let vdiff = v(inp) - v(inn)
meas tran vd_up find vdiff at=$&t_before_up
meas tran vd_dn find vdiff at=$&t_before_dn
meas tran i_up find i(vitf) at=$&t_before_up
meas tran i_dn find i(vitf) at=$&t_before_dn
let offset_mv = (vd_up + vd_dn)*500
let hysteresis_mv = (vd_up - vd_dn)*1000
let trip_pct = ((i_up + i_dn)/(2*30e-6) - 1)*100
echo "pin_v = $&pin_v"
echo "supply_ua = $&supply_ua"
echo "resolve_ns = $&resolve_ns"
echo "resolve_trip_ns = $&resolve_trip_ns"
echo "outp_lead_ns = $&outp_lead_ns"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_pct = $&trip_pct"

* PREAMPLIFIER NOISE
* ngspice has no periodic noise analysis, so the clocked comparator's noise is estimated by .noise
* on the preamplifier at its operating point with CLKC low (latch in precharge). The clock source
* is held high for that, and the output noise is referred to the input by the low-frequency gain.
alter vclk dc = $&supply
alter iiref ac = 1
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.pre_p) - v(xdut.pre_n)) / abs(v(inp) - v(inn))
set gain = $&preamp_gain
noise v(xdut.pre_p, xdut.pre_n) iiref dec 20 1k 100g
let noise_uv = onoise_total / $gain * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
