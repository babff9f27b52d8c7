watdrive whole-circuit bench
.include ../circuits/watdrive.spice
.include vcsel.spice
.include cml_source.spice
.include prbs7.spice
.include sg13g2_stdcell.spice

* Every figure is an average over hundreds of nanoseconds. At 1e-3 they agreed with 1e-4 to four
* digits at slow_cold in half the time.
.option reltol=1e-3

* SUPPLIES, 1 US RAMP, RESET RELEASED DURING THE RAMP
vdd vdd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vdd33})
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u 1)
brst rst_level 0 v = v(rst_src) * v(vdd)
xrstbuf rst_n rst_level vdd 0 sg13g2_buf_1

* 10 MHZ CLOCK THROUGH A KIT CELL
* 40 periods hold the whole search (DONE by about 2.6 us at slow_cold) with a margin. The clock then
* stops with the code held, because its edges set the time step of the whole run; a search that
* needs more clocks leaves DONE low and voids the figures.
vclk clk_src 0 pulse(0 1 50n 0.3n 0.3n 49.7n 100n 40)
bclk clk_level 0 v = v(clk_src) * v(vdd)
xclkbuf clk clk_level vdd 0 sg13g2_buf_2

* REFERENCE CURRENT AT THE PIN
iref 0 iref_pin 30u
rref_out iref_pin 0 50meg
cref_pin iref_pin 0 0.5p

* DATA, HIGH FROM 14 TO 14.5 US, THEN PRBS7 FROM 15 US
vstatic static 0 pwl(0 0 14u 0 14.00005u 1 14.5u 1 14.50005u 0)
xprbs prbs prbs7 rate=5e9 start=15u edge=50p
bdata data 0 v = v(static) + v(prbs)
xsource vdd dp dn data cml_source

* DRIVER
xdut vdd vddh 0 dp dn out iref_pin clk rst_n done code0 code1 code2 code3 code4 code5 watdrive
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=100p

* PAD, BOND WIRE AND LASER
cpad out 0 200f
vout_probe bond out 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel

* TEMPERATURE LAW AT THE CORNER TEMPERATURE
blaw law 0 v = 8.7e-3 * (temper + 273.15) / 303.15 - 2.7e-3
rlaw law 0 1meg

.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vout_probe) i(vdd) i(vddh) v(vdd) v(vddh) v(law)
* Up to 10 ns a step once the clock has stopped. Against 1 ns the figures at typical agreed to
* four digits.
tran 1n 15.031u 0 10n

* CALIBRATION DONE
meas tran done_at when v(done)=0.6 rise=1

* LEVELS
meas tran current_high avg i(vout_probe) from=14.25u to=14.5u
meas tran current_early avg i(vout_probe) from=9.75u to=10u
meas tran current_low avg i(vout_probe) from=14.75u to=15u
meas tran law_ma avg v(law) from=14.75u to=15u
let valid = done_at lt 4e-6
let imod_ma = (current_high - current_low) * 1e3 / valid
let ibias_ma = current_low * 1e3 / valid
let imod_per_ibias = imod_ma / ibias_ma
let law_error_pct = 100 * (imod_ma - law_ma * 1e3) / (law_ma * 1e3)

* TRIM CODE
meas tran bit0 find v(code0) at=14.9e-6
meas tran bit1 find v(code1) at=14.9e-6
meas tran bit2 find v(code2) at=14.9e-6
meas tran bit3 find v(code3) at=14.9e-6
meas tran bit4 find v(code4) at=14.9e-6
meas tran bit5 find v(code5) at=14.9e-6
let code = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6) + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6)

* MEAN POWER OVER PRBS7
let rail_power = -(v(vdd) * i(vdd) + v(vddh) * i(vddh))
meas tran power_w avg rail_power from=15u to=15.031u
let power_mw = power_w * 1e3

let done_us = done_at * 1e6
echo "done_us = $&done_us"
echo "imod_ma = $&imod_ma"
echo "ibias_ma = $&ibias_ma"
echo "imod_per_ibias = $&imod_per_ibias"
echo "law_error_pct = $&law_error_pct"
echo "power_mw = $&power_mw"
echo "code = $&code"
let ibias_drift_pct = 100 * (current_low - current_early) / current_low
echo "ibias_drift_pct = $&ibias_drift_pct"
.endc
.end
