watdrive loop gain of both bandgap loops and the TFCS code step

.include ../circuits/ptat_loop.spice
.include ../circuits/tfcs_loop.spice
.include ../circuits/bias_chain.spice
.include ../circuits/core.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice
.include vcsel.spice
.include cml_source.spice

* SUPPLIES
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5

* CODE 28 STEPPING TO 44 AT 1 US
* T4 falls and T5 rises, 2 ns edges through 1 kohm
vc5 c5 0 pwl(0 0 1u 0 1.002u {vdd})
vc4 c4 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rc5 c5 t5 1k
rc4 c4 t4 1k
rc3 vdd t3 1k
rc2 vdd t2 1k
rc1 t1 0 1k
rc0 t0 0 1k

* LOOPS AND BIAS CHAIN
xptat vdd 0 t0 t1 t2 t3 t4 t5 vpp ptat_loop
xtfcs vdd 0 t0 t1 t2 t3 t4 t5 vpp vpt tfcs_loop
xbias vdd 0 vpp vpt imod_ref ibias_ref itf_cal bias_ok bias_chain

* OUTPUT STAGE WITH STATIC DATA
* data held high, so the OUT side of the switch conducts
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbsink vddh 0 ibias_ref out bias_sink
vddh vddh 0 {vdd33}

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
* comparator input load, 18 kohm as on INP, current read on the way in
vical itf_cal ical_in 0
xrcal ical_in 0 0 rppd w=2u l=139.37u
xcok bias_ok 0 cparasitic c=10f

* LOOP GAIN INJECTION
* ac current into each mirror gate line, one loop at a time
iinjp 0 vpp dc 0 ac 0
iinjt 0 vpt dc 0 ac 0

* The loop current is read across the 200 ohm resistor at each amplifier output.
* This copy, driven by 1 A of ac, gives that resistor's impedance at the corner.
iref 0 rref dc 0 ac 1
xrref rref 0 0 rppd w=2u l=1.28u

.control
set num_threads=1

* PTAT LOOP
* Current injection gives T = -ix/iy with iy = ix + 1. It holds where the amplifier output
* impedance is far above that of the gate line, which is true from well below crossover.
alter @iinjp[acmag] = 1
ac dec 40 1k 1g
let zr = v(rref)
let ix = (v(xptat.vo) - v(vpp)) / zr
let tp = -ix / (ix + 1)
let tp_mag = mag(tp)
let tp_ph = 180/pi*cph(tp)
meas ac ptat_fc when tp_mag=1 fall=1
meas ac ptat_ph find tp_ph at=ptat_fc
let ptat_pm_deg = 180 + ptat_ph
echo "ptat_pm_deg = $&ptat_pm_deg"

* TFCS LOOP
alter @iinjp[acmag] = 0
alter @iinjt[acmag] = 1
ac dec 40 1k 1g
let zr = v(rref)
let ix = (v(xtfcs.vo) - v(vpt)) / zr
let tt = -ix / (ix + 1)
let tt_mag = mag(tt)
let tt_ph = 180/pi*cph(tt)
meas ac tf_fc when tt_mag=1 fall=1
meas ac tf_ph find tt_ph at=tf_fc
let tf_pm_deg = 180 + tf_ph
echo "tf_pm_deg = $&tf_pm_deg"
alter @iinjt[acmag] = 0

* CODE STEP
* the change is taken at the middle of the 2 ns edge
tran 0.5n 3u 0 1n
meas tran itf_before find i(vical) at=0.99u
meas tran itf_140ns find i(vical) at=1.141u
meas tran itf_final find i(vical) at=3u
let tf_step_residual_pct = abs(itf_140ns - itf_final) / abs(itf_final - itf_before) * 100
echo "tf_step_residual_pct = $&tf_step_residual_pct"
.endc
.end
