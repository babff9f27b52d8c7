watdrive start-up of both bandgap loops from a 1 us supply ramp

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/core.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice
.include vcsel.spice
.include cml_source.spice

* SUPPLIES
* The ramps start at full supply for the reference transient and from 0 V for the ramp.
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

* OUTPUT STAGE WITH STATIC DATA
* Data is held high, so the OUT side of the switch conducts. Imod is read at the core's OUT pin,
* ahead of the node that the bias sink shares.
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref core_out core
vimod out core_out 0
xbsink vddh 0 ibias_ref out bias_sink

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

* FORCING OF THE REFERENCE
* In the reference transient bench sinks pull both mirror gate lines down for the first 5 us, so
* both loops run well above their dead bands whatever their start-up circuits do. The sinks then
* fade to zero by 10 us and the free loops settle for another 10 us. A transient is used because
* a DC sweep that lowers the diode currents can land the npn13G2 model on false solutions.
* The sinks let go of a gate line below 0.1 V so that it is never pulled under ground.
.param force_on=0
vfade fade 0 dc 1 pwl(0 1 5u 1 10u 0)
bforcep vpp 0 i = {4u*force_on}*v(fade)*min(1, max(0, v(vpp)/0.1))
bforcet vpt 0 i = {8u*force_on}*v(fade)*min(1, max(0, v(vpt)/0.1))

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

* FORCED REFERENCE
* kept as variables because the next transient opens a new plot
alterparam force_on=1
reset
tran 10n 20u 0 100n
meas tran ip_op find i(vpd) at=20u
meas tran itf_op find i(vtd) at=20u
meas tran law_op find v(law) at=20u
set ip_settled = $&ip_op
set itf_settled = $&itf_op
set law_settled = $&law_op
alterparam force_on=0

* RAMP
* alterparam and reset keep the mismatch sample and take the forcing away
alterparam ramp_from=0
reset
* The step grows to 100 ns once the loops are quiet. Against 20 ns the settling time moved from
* 2.686 to 2.702 us at typical, and every ratio stayed the same.
tran 10n 41u 0 100n
meas tran imod_40 find i(vimod) at=40u
meas tran ip_41 find i(vpd) at=41u
meas tran itf_41 find i(vtd) at=41u
wrdata startup_currents.txt i(vpd) i(vtd)
let law_ratio = imod_40 / $law_settled
let ip_ratio = ip_41 / $ip_settled
let itf_ratio = itf_41 / $itf_settled
let imod_ma = imod_40 * 1e3
let band = abs(i(vimod) - imod_40) - 0.02 * imod_40
meas tran settle_time when band=0 cross=LAST
let settle_us = settle_time * 1e6
echo "law_ratio = $&law_ratio"
echo "settle_us = $&settle_us"
echo "ip_ratio = $&ip_ratio"
echo "itf_ratio = $&itf_ratio"
echo "imod_ma = $&imod_ma"
.endc
.end
