watdrive input buffer bench
* 1 TOhm from every node to ground (1 pA at 1 V). Without it the nodes between the extracted
* segments of the sink's long rppd resistors go singular in Newton steps, and the operating points
* of the trim search fell through gmin and source stepping to the transient fallback.
.option rshunt=1e12
.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/comparator.spice
.include ../circuits/core.spice
.include ../circuits/bias_sink.spice
.include ../circuits/cascode_bias.spice
.include vcsel.spice
.include trim_search.sp

.param cm_drop=0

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

* SOURCE, 50 OHM A SIDE
vcm cm 0 {vdd - cm_drop}
vsourcep sourcep cm dc 0 ac 0.5
vsourcen sourcen cm dc 0 ac 0.5 180
rsourcep sourcep dp 50
rsourcen sourcen dn 50
cdrivep dp 0 30f
cdriven dn 0 30f

* OUTPUT STAGE
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink
xcw_vcas vcas 0 cparasitic c=30f

* PAD, BOND WIRE AND LASER
cpad out 0 200f
lbond cathode out 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1

.control
ac dec 50 10meg 50g
let response = v(xcore.gatep) - v(xcore.gaten)
wrdata buffer_response.txt response
let gain = db(response)
meas ac gain_db find gain at=10meg
meas ac gain_max max gain
let peaking_db = gain_max - gain_db
let corner = gain_db - 3
meas ac bandwidth when gain=corner fall=last
let bw_ghz = bandwidth / 1e9
echo "peaking_db = $&peaking_db"
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
