watdrive supply sequence bench
.include ../circuits/watdrive.spice
.include vcsel.spice
.include cml_source.spice

* SUPPLIES
* All cases share one transient because the logic co-simulation cannot be restarted within a session.
* 0 us     VDDH alone for 10 us
* 13 us    VDD alone for 10 us
* 24 us    VDDH ramped in 1 us with VDD up
* 40 us    VDDH dropout of 4 us with VDD up
* 58 us    VDD dropout of 4 us with VDDH up
vddh vddh 0 pwl(0 0 1u {vdd33} 11u {vdd33} 12u 0 24u 0 25u {vdd33} 40u {vdd33} 40.5u 0 44u 0 45u {vdd33})
vdd vdd 0 pwl(0 0 13u 0 14u {vdd} 58u {vdd} 58.5u 0 62u 0 63u {vdd})

* PINS, RESET HELD, REFERENCE CURRENT ONLY WITH VDD
vclk clk 0 0
vrst rst_n 0 0
biref 0 iref_pin i=30u*min(max(v(vdd), 0)/1.0, 1)
cref_pin iref_pin 0 0.5p

* DATA HIGH, SO THE OUTPUT SIDE CONDUCTS ONCE VDD IS UP
vdata data 0 1
xsource vdd dp dn data cml_source

* DRIVER
xdut vdd vddh 0 dp dn out iref_pin clk rst_n done code0 code1 code2 code3 code4 code5 watdrive
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=100p

* LV TERMINAL PAIRS OF THE SWITCH AND SINK
bstress stress 0 v=max(max(max(abs(v(xdut.xcore.xswitch.c)), abs(v(xdut.xcore.xswitch.d))), max(abs(v(xdut.xcore.xswitch.c) - v(xdut.xcore.gatep)), abs(v(xdut.xcore.xswitch.d) - v(xdut.xcore.gaten)))), max(max(abs(v(xdut.xcore.xswitch.c) - v(xdut.xcore.p)), abs(v(xdut.xcore.xswitch.d) - v(xdut.xcore.p))), max(max(abs(v(xdut.xcore.gatep) - v(xdut.xcore.p)), abs(v(xdut.xcore.gaten) - v(xdut.xcore.p))), max(abs(v(xdut.xcore.p)), abs(v(xdut.imod_ref))))))

* PAD, BOND WIRE AND LASER
cpad out 0 200f
lbond cathode out 1n
xvcsel vddh cathode vcsel

.control
save v(stress) v(xdut.vcas) i(v.xvcsel.vj) @n.xdut.xbias.xmnsc.nsg13_hv_nmos[ids]

tran 10n 80u
meas tran vcas_vddh_only_v max v(xdut.vcas) from=0 to=12u
meas tran stress_vddh_only_v max v(stress) from=0 to=12u
meas tran stress_vdd_only_v max v(stress) from=12u to=24u
let lv_stress_v = vecmax(v(stress))
echo "lv_stress_v = $&lv_stress_v"

* LASER CURRENT WHEN VDDH ARRIVES AFTER VDD
meas tran laser_arrival_peak max i(v.xvcsel.vj) from=24u to=39u
meas tran laser_arrival_settled avg i(v.xvcsel.vj) from=38u to=39u
meas tran laser_return_peak max i(v.xvcsel.vj) from=44u to=57u
meas tran laser_return_settled avg i(v.xvcsel.vj) from=56u to=57u
let arrival_ratio = laser_arrival_peak / laser_arrival_settled
let return_ratio = laser_return_peak / laser_return_settled
let laser_peak_ratio = (arrival_ratio gt return_ratio) * arrival_ratio + (arrival_ratio le return_ratio) * return_ratio
let laser_settled_ma = laser_arrival_settled * 1e3
echo "laser_arrival_ratio = $&arrival_ratio"
echo "laser_return_ratio = $&return_ratio"
echo "laser_peak_ratio = $&laser_peak_ratio"
echo "laser_settled_ma = $&laser_settled_ma"

* IBIAS AFTER A VDD RESTART
* from the start of the VDD ramp at 62 us to the last exit from a 1% band
let ibias = @n.xdut.xbias.xmnsc.nsg13_hv_nmos[ids]
meas tran ibias_final avg ibias from=79u to=80u
let ibias_band = abs(ibias - ibias_final) - 0.01 * ibias_final
meas tran ibias_restart_last when ibias_band=0 cross=LAST
let restart_settle_us = (ibias_restart_last - 62u) * 1e6
echo "ibias_restart_settle_us = $&restart_settle_us"
.endc
.end
