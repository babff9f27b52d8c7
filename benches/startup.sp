watdrive start-up of both bandgap loops from a 1 us supply ramp

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/mod_sink.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice

* SUPPLIES
* The ramps start at full supply for the settled operating point and from 0 V for the transient.
* A flat pwl is used there because a transient operating point, which ngspice falls back to when
* gmin and source stepping fail, takes the pwl value at time 0 and not the dc value.
.param ramp_from=1
vdd vdd_src 0 dc {vdd} pwl(0 {ramp_from*vdd} 1u {vdd})
rdd vdd_src vdd 0.5
vddh vddh_src 0 dc {vdd33} pwl(0 {ramp_from*vdd33} 1u {vdd33})
rddh vddh_src vddh 0.5

* RESET CODE 32
rc5 vdd t5 1k
rc4 t4 0 1k
rc3 t3 0 1k
rc2 t2 0 1k
rc1 t1 0 1k
rc0 t0 0 1k

* LOOPS AND BIAS CHAIN
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xbias vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* MODULATION SINK
* hv cascode as in the core, its gate from the cascode bias block
xsink vdd 0 imod_ref p mod_sink
xcasc out vcas p 0 sg13_hv_nmos w=350u l=0.45u ng=35 as=63p ad=63p ps=385u pd=385u
xcascode vdd vddh 0 vcas cascode_bias
* Imod read in the load's supply lead, 200 ohm in place of the laser
vimod vddh out_top 0
xrload out_top out 0 rppd w=8u l=6.1u

* OTHER LOADS
xbsink vddh 0 ibias_ref bout bias_sink
xrbload vddh bout 0 rppd w=2u l=7.7u $ about 1 kohm in place of the laser for Ibias
* comparator input load, 18 kohm as on INP
xrcal itf_cal 0 0 rppd w=2u l=139.37u
xcok bias_ok 0 cparasitic c=10f

* LOOP CURRENT PROBES
* one PTAT unit and one TFCS branch copy
xpp pd vpp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
vpd pd 0 0
xpt td vpt vdd vdd sg13_lv_pmos w=45u l=2u ng=3 as=10.2p ad=10.2p ps=61.4u pd=61.4u
vtd td 0 0

* TEMPERATURE LAW
blaw law 0 v = 8.7m*(temper+273.15)/303.15 - 2.7m

.control
set num_threads=1
save i(vimod) i(vpd) i(vtd) v(vpp) v(vpt) v(bias_ok) v(law) v(vdd)

* SETTLED OPERATING POINT
op
* kept as variables because the transient opens a new plot
let ip_op = i(vpd)
let itf_op = i(vtd)
let law_op = v(law)
set ip_settled = $&ip_op
set itf_settled = $&itf_op
set law_settled = $&law_op

* RAMP
* alterparam and reset keep the mismatch sample
alterparam ramp_from=0
reset
tran 10n 41u 0 20n
meas tran imod_40 find i(vimod) at=40u
meas tran ip_41 find i(vpd) at=41u
meas tran itf_41 find i(vtd) at=41u
meas tran bias_ok_rise when v(bias_ok)=0.6 rise=1
let law_ratio = imod_40 / $law_settled
let ip_ratio = ip_41 / $ip_settled
let itf_ratio = itf_41 / $itf_settled
let imod_ma = imod_40 * 1e3
let band = abs(i(vimod) - imod_40) - 0.02 * imod_40
meas tran settle_time when band=0 cross=LAST
let settle_us = settle_time * 1e6
let bias_ok_at_us = bias_ok_rise * 1e6
echo "law_ratio = $&law_ratio"
echo "settle_us = $&settle_us"
echo "ip_ratio = $&ip_ratio"
echo "itf_ratio = $&itf_ratio"
echo "imod_ma = $&imod_ma"
echo "bias_ok_us = $&bias_ok_at_us"
.endc
.end
