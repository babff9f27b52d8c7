.subckt bias_chain VDD VSS VPP VPT IMOD_REF IBIAS_REF ITF_CAL BIAS_OK

* GATE FILTERS
* capacitors to VDD so that the copies keep the loops' supply rejection
xrfp VPP gp VSS rppd w=1u l=7.51u $ 2 kohm, a larger value leaves a slow doublet in the PTAT loop
xcfp gp VDD cap_cmim w=12u l=12u
xrft VPT gt VSS rppd w=1u l=7.51u $ 2 kohm, about 8 ns with the copy gates
xcft gt VDD cap_cmim w=12u l=12u

* CASCODE BIASES
* Both PMOS cascode gates sit a diode drop below VDD, which leaves the copies 0.3 to 0.5 V of V_SD.
* Their current comes from a resistor and not from the loops, so that a code step does not move
* them. It also rises with VDD, which takes out part of the branches' own supply dependence.
xrcb VDD ncb VSS rppd w=0.5u l=192u $ 100 kohm, about 7 uA
xmcbr ncb ncb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcbd vcb vcb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcbn vcb ncb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The difference mirror has its own gate bias, because its large cascodes kicked vcb and left a
* slow tail on the compared copy after a code step.
xmcdd vcd vcd VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcdn vcd ncb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vcn sits an NMOS diode above ground, which leaves the NMOS mirrors about 0.25 V of V_DS
xmcnp vcn gt VDD VDD sg13_lv_pmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xmcnd vcn vcn VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u

* PTAT COPY FOR THE MODULATION PATH
* 10 um fingers as in the unit, because the model's current per um moves with finger width
* half the unit's length to keep the PTAT gate line light, ratio set from simulation
xmpm np gp VDD VDD sg13_lv_pmos w=85.3u l=1u ng=8 as=18.13p ad=14.50p ps=110.02u pd=88.02u
* NMOS mirror of the PTAT copy, with cascodes so that its diode and copy drains sit at one level
* 40u/4u in moderate inversion, which stays saturated at 0.25 V of V_DS
xmnp npd np VSS VSS sg13_lv_nmos w=40u l=4u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u
xmnpc np vcn npd VSS sg13_lv_nmos w=80u l=2u ng=8 as=17.00p ad=13.60p ps=103.40u pd=82.72u
xmns nsd np VSS VSS sg13_lv_nmos w=40u l=4u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u
xmnsc sub vcn nsd VSS sg13_lv_nmos w=80u l=2u ng=8 as=17.00p ad=13.60p ps=103.40u pd=82.72u

* TFCS COPIES
* delivered and compared copies of 11.25u fingers in common centroid, three and four of them
* The delivered copy is three quarters of a branch, because a full one makes the rise from
* 0 to 70 C about 10% steep once the copies run at equal drain voltages. The trim benches read
* it over 0.75.
xmtd td gt VDD VDD sg13_lv_pmos w=33.75u l=2u ng=3 as=7.65p ad=7.65p ps=46.36u pd=46.36u
xmtc tc gt VDD VDD sg13_lv_pmos w=45u l=2u ng=4 as=11.48p ad=7.65p ps=69.54u pd=46.36u
xmcd sub vcb td VDD sg13_lv_pmos w=30u l=0.5u ng=3 as=6.80p ad=6.80p ps=41.36u pd=41.36u
xmcc ITF_CAL vcb tc VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u

* SUBTRACTION
* The diode at sub takes I_P - I_TF and its copies deliver it. Every copy has a cascode at the
* diode's current density, so the diode and both copies run at the same V_SD.
xmdd dd sub VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=13.60p ad=10.20p ps=82.72u pd=62.04u
xmddc sub vcd dd VDD sg13_lv_pmos w=76u l=0.5u ng=8 as=16.15p ad=12.92p ps=98.40u pd=78.72u
* The modulation copy is twice the diode, as the sink's reference takes two of its 20 um fingers.
xmdo do sub VDD VDD sg13_lv_pmos w=120u l=2u ng=12 as=23.80p ad=20.40p ps=144.76u pd=124.08u
xmdoc IMOD_REF vcd do VDD sg13_lv_pmos w=152u l=0.5u ng=16 as=29.07p ad=25.84p ps=177.12u pd=157.44u

* BIAS PATH
* one sixth of the difference, from one finger of the same copy and cascode
* 9.9 um sets Imod over Ibias 1% high here, which the two output sinks take back at fast_hot
xmdb db sub VDD VDD sg13_lv_pmos w=9.9u l=2u ng=1 as=3.37p ad=3.37p ps=20.48u pd=20.48u
xmdbc nb vcd db VDD sg13_lv_pmos w=12.7u l=0.5u ng=1 as=4.32p ad=4.32p ps=26.08u pd=26.08u
* NMOS mirror with cascodes from vcn, so its diode and copy drains sit at one level
xmnbd nbd nb VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbdc nb vcn nbd VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnbs nbs nb VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnbsc cb vcn nbs VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* IBIAS_REF sits near 2.3 V, so an hv device with its gate on VDD takes it and cuts the path
* when VDD is absent. It is wide, so that cb keeps the lv cascode saturated at ss and 0 C.
xmhc IBIAS_REF VDD cb VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u

* BIAS_OK DETECTORS
* TFCS copy of 10 uA against 0.075 of the modulation PTAT copy (about 6.5 uA at 30 C)
xmkt kt gt VDD VDD sg13_lv_pmos w=15u l=2u ng=1 as=5.10p ad=5.10p ps=30.68u pd=30.68u
xmktn kt np VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PTAT unit against 5 uA taken from a TFCS copy. At 7.5 uA the detector sat balanced at 0 C, where
* the PTAT unit carries about 8 uA, and bias_ok never rose at 1.32 V.
xmtr nt gt VDD VDD sg13_lv_pmos w=15u l=2u ng=1 as=5.10p ad=5.10p ps=30.68u pd=30.68u
xmntd nt nt VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkp kp gp VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u
xmkpn kp nt VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Both detector nodes float while the loops are off, so weak pull-downs hold them low.
xmktw kt VDD VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmkpw kp VDD VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* SUPPLY LEVEL DETECTOR
* reference from a TFCS copy into rppd, a ratio of resistors times a bandgap voltage
xmvr vref gt VDD VDD sg13_lv_pmos w=15u l=2u ng=1 as=5.10p ad=5.10p ps=30.68u pd=30.68u
xrvr vref VSS VSS rppd w=0.5u l=68.21u $ 35 kohm, 0.35 V
* divider ratio 0.344 puts the threshold near 1.04 V
xrv1 VDD vdiv VSS rppd w=0.5u l=307.80u $ 157 kohm
xrv2 vdiv VSS VSS rppd w=0.5u l=161.27u $ 83 kohm

* pmos pair for the 0.35 V input level, tail half a PTAT unit
xmvt vtail gp VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.70p ad=1.70p ps=10.68u pd=10.68u
xmv1 kv vref vtail VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmv2 nv vdiv vtail VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvd nv nv VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvm kv nv VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COARSE SUPPLY GUARD
* Below the loops' headroom the reference above falls faster than VDD, so the fine detector reads
* high there. This guard needs no loop current. It compares a fixed fraction of VDD with V_BE of
* eight diodes in common centroid, so it follows the loops' headroom and an area error of one diode
* moves it little. 20 kohm feeds the diodes, because 30 and 40 kohm left the eye or buffer
* operating point unconverged at fast_hot.
xrga VDD na VSS rppd w=1u l=76.92u $ 20 kohm
* self-heating off, a few uW a diode
xqg1 na na VSS VSS npn13G2 Nx=1 selft=0
xqg2 na na VSS VSS npn13G2 Nx=1 selft=0
xqg3 na na VSS VSS npn13G2 Nx=1 selft=0
xqg4 na na VSS VSS npn13G2 Nx=1 selft=0
xqg5 na na VSS VSS npn13G2 Nx=1 selft=0
xqg6 na na VSS VSS npn13G2 Nx=1 selft=0
xqg7 na na VSS VSS npn13G2 Nx=1 selft=0
xqg8 na na VSS VSS npn13G2 Nx=1 selft=0
xrg1 VDD ng VSS rppd w=1u l=223.85u $ 58.2 kohm
xrg2 ng VSS VSS rppd w=1u l=545.38u $ 141.8 kohm

* comparator biased from a resistor, so it runs before the loops do
xrgt VDD gb VSS rppd w=0.5u l=192u $ 100 kohm
xmgb gb gb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgt gtail gb VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg1 gm ng gtail VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmg2 kg na gtail VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgd gm gm VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgm kg gm VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS_OK LOGIC
xmap1 ok_n kt VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap2 ok_n kp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap3 ok_n kv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman1 ok_n kt an1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman2 an1 kp an2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman3 an2 kv an3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmop BIAS_OK ok_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmap4 ok_n kg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman4 an3 kg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon BIAS_OK ok_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
xcwp VPP VSS cparasitic c=30f
xcwt VPT VSS cparasitic c=30f
xcws sub VSS cparasitic c=20f
xcwn vcn VSS cparasitic c=5f
xcwcb vcb VSS cparasitic c=5f
xcwcd vcd VSS cparasitic c=5f
xcwm IMOD_REF VSS cparasitic c=30f
xcwb IBIAS_REF VSS cparasitic c=30f
xcwc ITF_CAL VSS cparasitic c=20f
.ends bias_chain
