watdrive temperature law of the two loops at code 28 and the TFCS current where BIAS_OK rises

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/core.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice
.include vcsel.spice
.include cml_source.spice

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

* OUTPUT STAGE WITH STATIC DATA
* data held high, so the OUT side of the switch conducts, and the currents read on the way in
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
vimod imod_ref imod_in 0
xcore vdd vddh 0 dp dn vcas imod_in out core
vibias ibias_in ibias_ref 0
xbsink vddh 0 ibias_in out bias_sink

* PAD, BOND WIRE AND LASER
* The laser model defeats gmin stepping, and the transient operating point then fails at the PTAT
* diodes, so its photon and carrier nodes start from their running levels.
cpad out 0 200f
lbond cathode out 1n
xvcsel vddh cathode vcsel
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1
* 1 TOhm from every node to ground, as in the eye bench, which shortens the run by 10 to 20%
.option rshunt=1e12

* OTHER LOADS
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
* off. It starts at 0.9 V, for the reason given in slow_ramp.sp.
dc vsupply 0.9 1.32 0.002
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
