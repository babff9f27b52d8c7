watdrive start-up of both bandgap loops in a slow DC sweep of VDD from 0.9 V, against the same loops forced into their running state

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
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* OUTPUT STAGE WITH STATIC DATA
* data held high, so the OUT side of the switch conducts
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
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
* at 1e-3 the figures at slow_cold were those of 1e-4 to five digits
.option reltol=1e-3
* The laser model defeats gmin stepping, so a sweep point that Newton misses has no fallback.
* 200 iterations a point carried slow_cold sample 19, which stopped at 1.036 V with the default 50.
.option itl2=200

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

.control
set num_threads=1
save i(vpd) i(vtd) v(vdd) v(bias_ok)

* SLOW RISE
* Each point starts from the one below, as in a slow supply ramp. The sweep starts at 0.9 V, where
* neither loop is regulating at slow_cold (the TFCS floor is about 0.985 V there). From 0 V, slow_cold
* sample 2 fell through every fallback at 0.178 V, at the PTAT loop's diodes, and sample 1 took
* minutes in gmin and source stepping.
dc vsupply 0.9 $&vdd_corner 0.002
let last = length(v(vdd)) - 1
let ip_sweep = i(vpd)[last]
let itf_sweep = i(vtd)[last]
let ok_sweep = v(bias_ok)[last]
set ip_sweep_value = $&ip_sweep
set itf_sweep_value = $&itf_sweep
set ok_sweep_value = $&ok_sweep

* FORCED REFERENCE
alterparam force_on=1
reset
* The reference starts from zero with uic, as a power-up with the forcing on. Its operating point at
* slow_cold took four minutes, with 85k fill-ins in the solver's pivot order against about 3k.
* The 5 ns step sets a shorter first time point, and the largest step stays at 50 ns. With a 50 ns
* step, slow_cold sample 5 stopped at its first point with "timestep too small" at the PTAT diodes once
* the input buffer drew more current, and a 1 us VDD ramp in place of the step stopped samples 6, 7
* and 11 at the end of the ramp instead.
tran 5n 20u 0 50n uic
meas tran ip_forced find i(vpd) at=20u
meas tran itf_forced find i(vtd) at=20u
set ip_forced_value = $&ip_forced
set itf_forced_value = $&itf_forced

let sweep_ip_ratio = $ip_sweep_value / $ip_forced_value
let sweep_itf_ratio = $itf_sweep_value / $itf_forced_value
let ip_forced_ua = 1e6 * $ip_forced_value
let itf_forced_ua = 1e6 * $itf_forced_value
let ip_sweep_ua = 1e6 * $ip_sweep_value
let itf_sweep_ua = 1e6 * $itf_sweep_value
echo "sweep_ip_ratio = $&sweep_ip_ratio"
echo "sweep_itf_ratio = $&sweep_itf_ratio"
echo "ip_forced_ua = $&ip_forced_ua"
echo "itf_forced_ua = $&itf_forced_ua"
echo "ip_sweep_ua = $&ip_sweep_ua"
echo "itf_sweep_ua = $&itf_sweep_ua"
echo "bias_ok_sweep = $ok_sweep_value"
.endc
.end
