watdrive loop gain of the modulation sink drain-matching amplifier
* 1 TOhm from every node to ground (1 pA at 1 V), as in the buffer bench. Without it the nodes between
* the extracted segments of the sink's long rppd resistors go singular in Newton steps, and at fast_hot
* an operating point of the trim search failed even through the transient fallback.
.option rshunt=1e12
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

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vdd33}

* LOOPS AT THE CALIBRATED CODE
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xchain vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* COMPARATOR IDLE AS THE LOAD OF THE COMPARED COPY
iref 0 iref_pin 30u
cref_pin iref_pin 0 0.5p
vitf_probe itf_cal itf_in 0
xcomparator vdd 0 itf_in iref_pin 0 cmp comparator

* OUTPUT STAGE, DATA HIGH
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink
cpad out 0 200f
lbond cathode out 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1

* LOOP GAIN INJECTION
* ac current into the sink gate line, read back across the 200 ohm at the amplifier output
iinj 0 xcore.xsink.gate dc 0 ac 1
iref_z 0 rref dc 0 ac 1
xrref rref 0 0 rppd w=2u l=1.28u

.control
ac dec 40 1k 1g
let zr = v(rref)
let ix = (v(xcore.xsink.vo) - v(xcore.xsink.gate)) / zr
let ts = -ix / (ix + 1)
let ts_mag = mag(ts)
let ts_ph = 180/pi*cph(ts)
meas ac sink_fc when ts_mag=1 fall=1
meas ac sink_ph find ts_ph at=sink_fc
meas ac sink_dc_gain find ts_mag at=1e3
let sink_pm_deg = 180 + sink_ph
let sink_gain_db = 20 * log10(sink_dc_gain)
let sink_fc_mhz = sink_fc / 1e6
echo "sink_pm_deg = $&sink_pm_deg"
echo "sink_gain_db = $&sink_gain_db"
echo "sink_fc_mhz = $&sink_fc_mhz"
.endc
.end
