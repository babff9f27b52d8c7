watdrive core edge bench
.include ../circuits/core.spice
.include ../circuits/cascode_bias.spice
.include ../circuits/bias_sink.spice
.include vcsel.spice
.include cml_source.spice
.include prbs7.spice

.param bitrate=5e9
.param start=0.2n
.csparam bitrate={bitrate}
.csparam start={start}
* 2 ps steps as in the eye bench; 1 ps gave 31.10 and 58.43 ps at typical, 2 ps 31.18 and 58.41 ps
.tran 2p {start + 157/bitrate}

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vdd33}

* REFERENCES
* Imod follows 8.7 mA x T/303.15 K - 2.7 mA at the corner temperature, as a calibrated die runs,
* and Ibias is one sixth of it. Both bench sources have 100 MOhm across them.
bref pref 0 i = (8.7m * (temper + 273.15) / 303.15 - 2.7m) / 52.5
rref pref 0 100meg
xmrdiode pref pref vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=6.8p ad=3.4p ps=21.36u pd=10.68u
xmrcopy imod_ref pref vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=6.8p ad=3.4p ps=21.36u pd=10.68u

* Ibias path as in the bias chain: a cascoded lv NMOS mirror under an hv device with its gate on
* VDD, which takes IBIAS_REF near 2.3 V
bbias vdd nb i = (8.7m * (temper + 273.15) / 303.15 - 2.7m) / 630
rbias vdd nb 100meg
icn vdd vcn 5u
rcn vdd vcn 100meg
xmcnd vcn vcn 0 0 sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmnbd nbd nb 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbdc nb vcn nbd 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnbs nbs nb 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbsc cb vcn nbs 0 sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmhc ibias_ref vdd cb 0 sg13_hv_nmos w=40u l=0.5u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u

* PTAT GATE LINE FOR THE CASCODE BIAS
* a PTAT unit of the loop, 10 uA at 30 C, as its diode
bptat vpp 0 i = 10u * (temper + 273.15) / 303.15
rptat vpp 0 100meg
xmpunit vpp vpp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* DATA
xprbs prbs prbs7 rate={bitrate} start={start} edge=50p
xsource vdd dp dn prbs cml_source

* OUTPUT STAGE
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink

* PAD, BOND WIRE AND LASER
cpad out 0 200f
vbond out bond 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1

.control
save i(v.xvcsel.vj)
run
wrdata eye_wave.txt i(v.xvcsel.vj)
echo "$&bitrate $&start" > eye_timing.txt
.endc
.end
