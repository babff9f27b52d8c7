watdrive temperature law of the two loops at code 28

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/mod_sink.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vdd33}

* CODE 28
vc0 t0 0 0
vc1 t1 0 0
vc2 t2 0 {vdd}
vc3 t3 0 {vdd}
vc4 t4 0 {vdd}
vc5 t5 0 0

* LOOPS AND BIAS CHAIN
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xbias vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* LOADS
* modulation sink reference, current read on the way in
vimod imod_ref imod_in 0
xsink 0 imod_in p mod_sink
xcasc vddh vdd p 0 sg13_hv_nmos w=350u l=0.45u ng=35 as=63p ad=63p ps=385u pd=385u

* bias sink input, an hv pmos diode on VDDH
vibias ibias_in ibias_ref 0
xbpd ibias_in ibias_in vddh vddh sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u

* comparator input load, 18 kohm as on INP
vical itf_cal ical_in 0
xrcal ical_in 0 0 rppd w=2u l=139.37u

* unit probes at the loops' own drain level
xpp pd vpp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
vpd pd 0 0.72
xpt td vpt vdd vdd sg13_lv_pmos w=45u l=2u ng=3 as=10.2p ad=10.2p ps=61.4u pd=61.4u
vtd td 0 0.72

.control
set num_threads=1
dc temp 0 70 10
let ip_ua = i(vpd)*1e6
let itf_ua = i(vtd)*1e6
let imod_ma = i(vimod)*105e3
let ibias_ua = i(vibias)*1e6
meas dc ip_0c find ip_ua at=0
meas dc ip_30c find ip_ua at=30
meas dc ip_70c find ip_ua at=70
meas dc itf_0c find itf_ua at=0
meas dc itf_30c find itf_ua at=30
meas dc itf_70c find itf_ua at=70
meas dc imod_0c find imod_ma at=0
meas dc imod_30c find imod_ma at=30
meas dc imod_70c find imod_ma at=70
meas dc ibias_30c find ibias_ua at=30
let ical_ua = i(vical)*1e6
meas dc itf_cal_30c find ical_ua at=30
let imod_rise = imod_70c - imod_0c
let itf_drift = (itf_70c - itf_0c)/itf_30c*100
echo "imod_rise_ma = $&imod_rise"
echo "itf_drift_pct = $&itf_drift"

* SUPPLY SWEEP AT THE CORNER TEMPERATURE
dc vdd 0.9 1.32 0.005
let ip_ua = i(vpd)*1e6
let itf_ua = i(vtd)*1e6
meas dc bias_ok_vdd when v(bias_ok)=0.5*v(vdd) rise=1
meas dc ip_nom find ip_ua at=1.2
meas dc itf_nom find itf_ua at=1.2
meas dc ip_ok find ip_ua at=bias_ok_vdd
meas dc itf_ok find itf_ua at=bias_ok_vdd
meas dc ip_low find ip_ua at=1.08
meas dc itf_low find itf_ua at=1.08
let ip_at_ok_pct = (ip_ok/ip_nom - 1)*100
let itf_at_ok_pct = (itf_ok/itf_nom - 1)*100
let ip_at_1v08_pct = (ip_low/ip_nom - 1)*100
let itf_at_1v08_pct = (itf_low/itf_nom - 1)*100
echo "ip_at_ok_pct = $&ip_at_ok_pct"
echo "itf_at_ok_pct = $&itf_at_ok_pct"
echo "ip_at_1v08_pct = $&ip_at_1v08_pct"
echo "itf_at_1v08_pct = $&itf_at_1v08_pct"
wrdata vdd_sweep.txt ip_ua itf_ua v(bias_ok)
.endc
.end
