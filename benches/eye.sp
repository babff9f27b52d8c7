watdrive eye bench
* 1 TOhm from every node to ground (1 pA at 1 V), as in the buffer bench. Without it the nodes between
* the extracted segments of the sink's long rppd resistors go singular in Newton steps, and at fast_hot
* an operating point of the trim search failed even through the transient fallback.
.option rshunt=1e12
* At 1e-3 the opening moved by 0.06 points and the edges by at most 0.12 ps at typical against 1e-4,
* in a little over half the time.
.option reltol=1e-3
.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/comparator.spice
.include ../circuits/core.spice
.include ../circuits/bias_sink.spice
.include ../circuits/cascode_bias.spice
.include vcsel.spice
.include cml_source.spice
.include prbs7.spice
.include trim_search.sp

.param bitrate=5e9
.param start=0.2n
.csparam bitrate={bitrate}
.csparam start={start}
.csparam stop={start + 157/bitrate}
* 4 ps steps, about an eighth of the fastest 20-80% edge. Against 2 ps the opening moved by
* 0.03 points and the edges by at most 0.24 ps at typical, in less than half the time.
.tran 4p {start + 157/bitrate}

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vdd33}

* LOOPS AND BIAS CHAIN AT THE CALIBRATED CODE
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* COMPARATOR IDLE AS THE LOAD OF THE COMPARED COPY
iref 0 iref_pin 30u
cref_pin iref_pin 0 0.5p
vitf_probe itf_cal itf_in 0
xcomparator vdd 0 itf_in iref_pin 0 cmp comparator

* DATA
xprbs prbs prbs7 rate={bitrate} start={start} edge=50p
xsource vdd dp dn prbs cml_source

* OUTPUT STAGE
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink
xcw_vcas vcas 0 cparasitic c=30f

* PAD, BOND WIRE AND LASER
* The AC source is idle in the transient and measures the capacitance at OUT afterwards.
cpad out 0 200f
itest 0 out dc 0 ac 1
vbond out bond 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1

.control
save i(v.xvcsel.vj) v(vcas) v(out) i(vbond)
run
wrdata eye_wave.txt i(v.xvcsel.vj)
echo "$&bitrate $&start" > eye_timing.txt

* VCAS DISTURBANCE WITH DATA
let settled = start + 10 / bitrate
meas tran vcas_max max v(vcas) from=$&settled to=$&stop
meas tran vcas_min min v(vcas) from=$&settled to=$&stop
let vcas_pp_mv = (vcas_max - vcas_min) * 1e3
echo "vcas_pp_mv = $&vcas_pp_mv"

* CAPACITANCE AT OUT
* The current into the bond wire is taken off, so the figure holds the pad and the driver only.
ac lin 1 1g 1g
let out_cap_ff = imag((1 - i(vbond)) / v(out)) / (2 * pi * 1e9) * 1e15
print out_cap_ff
.endc
.end
