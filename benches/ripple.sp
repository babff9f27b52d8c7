watdrive supply ripple bench
.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/comparator.spice
.include ../circuits/core.spice
.include ../circuits/bias_sink.spice
.include ../circuits/cascode_bias.spice
.include vcsel.spice
.include cml_source.spice
.include trim_search.sp

* SUPPLIES, 30 MV 1 MHZ TONE ON VDD
vdd vdd 0 dc {vdd} sin({vdd} 30m 1meg)
vddh vddh 0 dc {vdd33}

* LOOPS AT THE CALIBRATED CODE
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* COMPARATOR IDLE AS THE LOAD OF THE COMPARED COPY
iref 0 iref_pin 30u
cref_pin iref_pin 0 0.5p
vitf_probe itf_cal itf_in 0
xcomparator vdd 0 itf_in iref_pin 0 cmp comparator

* OUTPUT STAGE, DATA LOW
vdata data 0 0
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink
cpad out 0 200f
vout_probe bond out 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1

.control
save i(vout_probe)
tran 2n 20u 0 5n
meas tran ibias_max max i(vout_probe) from=14u to=20u
meas tran ibias_min min i(vout_probe) from=14u to=20u
meas tran ibias_mean avg i(vout_probe) from=14u to=20u
let ibias_pct = 100 * (ibias_max - ibias_min) / abs(ibias_mean)
let ibias_ma = abs(ibias_mean) * 1e3
echo "ibias_pct = $&ibias_pct"
echo "ibias_ma = $&ibias_ma"
.endc
.end
