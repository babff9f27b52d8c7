watdrive supply sequence bench
.include ../circuits/watdrive.spice
.include vcsel.spice
.include cml_source.spice

* SUPPLIES, ONE RAIL RAMPED AND THE OTHER HELD AT 0 V
* VDDH alone for 10 us, both rails off, then VDD alone for 10 us. Both orders share one
* transient because the logic co-simulation cannot be restarted within a session.
vddh vddh 0 pwl(0 0 1u {vdd33} 11u {vdd33} 12u 0)
vdd vdd 0 pwl(0 0 13u 0 14u {vdd} 24u {vdd})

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
save v(stress) v(xdut.vcas)

tran 10n 24u
meas tran vcas_vddh_only_v max v(xdut.vcas) from=0 to=12u
meas tran stress_vddh_only_v max v(stress) from=0 to=12u
meas tran stress_vdd_only_v max v(stress) from=12u to=24u
let lv_stress_v = vecmax(v(stress))
echo "lv_stress_v = $&lv_stress_v"
.endc
.end
