watdrive temperature law of the two loops at code 28 and the TFCS current where BIAS_OK rises

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/mod_sink.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice

* SUPPLIES
vsupply vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vddh vddh 0 {vdd33}
.csparam vdd_corner={vdd}

* CODE 28
rc0 t0 0 1k
rc1 t1 0 1k
rc2 vdd t2 1k
rc3 vdd t3 1k
rc4 vdd t4 1k
rc5 t5 0 1k

* LOOPS AND BIAS CHAIN
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* LOADS
* modulation sink with its hv cascode, current read on the way in
vimod imod_ref imod_in 0
xsink vdd 0 imod_in p vcas mod_sink
xcasc vddh vcas p 0 sg13_hv_nmos w=350u l=0.45u ng=35 as=63p ad=63p ps=385u pd=385u
xcascode vdd vddh 0 vcas cascode_bias

* bias sink, current read on the way in
vibias ibias_in ibias_ref 0
xbsink vddh 0 ibias_in bout bias_sink
xrbload vddh bout 0 rppd w=2u l=7.7u $ about 1 kohm in place of the laser for Ibias

* comparator input load, 18 kohm as on INP
xrcal itf_cal 0 0 rppd w=2u l=139.37u
xcok bias_ok 0 cparasitic c=10f

* unit probe at the loop's own drain level
xpp pd vpp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
vpd pd 0 0.72

.control
set num_threads=1
save v(vdd) v(bias_ok) i(vpd) i(vimod) i(vibias) @n.xchain.xmtd.nsg13_lv_pmos[ids]

* SLOW SUPPLY RAMP
* Each point starts from the one below, as in a slow ramp, so the sweep must start with the loops
* off. It starts at 0.8 V, for the reason given in slow_ramp.sp.
dc vsupply 0.8 1.32 0.002
let itf_ua = abs(@n.xchain.xmtd.nsg13_lv_pmos[ids]) * 1e6
let ok_level = v(bias_ok) - 0.5 * v(vdd)
meas dc bias_ok_src when ok_level=0 rise=1
meas dc bias_ok_vdd find v(vdd) at=bias_ok_src
meas dc itf_ok find itf_ua at=bias_ok_src
meas dc itf_corner find itf_ua at=$&vdd_corner
let itf_supply_pct = 100 * (itf_ok - itf_corner) / itf_corner
echo "bias_ok_vdd = $&bias_ok_vdd"
echo "itf_supply_pct = $&itf_supply_pct"
echo "itf_corner_ua = $&itf_corner"

* TEMPERATURE LAW AT THE CORNER SUPPLY
* The sweep runs down from 70 C, because an operating point found from nothing at 0 C can fail
* in a mismatch sample, while one at 70 C converges and carries the colder points.
dc temp 70 0 -10
let ip_ua = i(vpd) * 1e6
let imod_ma = i(vimod) * 52.5e3
meas dc ip_30c find ip_ua at=30
meas dc imod_0c find imod_ma at=0
meas dc imod_30c find imod_ma at=30
meas dc imod_70c find imod_ma at=70
let imod_rise_ma = imod_70c - imod_0c
echo "ip_30c_ua = $&ip_30c"
echo "idiff_imod_0c_ma = $&imod_0c"
echo "idiff_imod_30c_ma = $&imod_30c"
echo "idiff_imod_70c_ma = $&imod_70c"
echo "idiff_imod_rise_ma = $&imod_rise_ma"
.endc
.end
