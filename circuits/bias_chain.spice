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

* SUPPLY SUPERVISOR
* A Brokaw cell on a fraction of VDD, fed from VDD alone. At the trip point the collector currents
* stand 8:1 in 16 against 64 npn13G2 in common centroid, so V_T ln32 sits across R1 and sv rises
* once k VDD > V_BE + G V_T ln32. G is about 2.5, which leaves the trip falling with temperature
* by about 0.7 mV/K, as the TFCS loop's own floor does.
xrs1 VDD sb VSS rppd w=1u l=58.86u $ 15.2 kohm
xrs2 sb VSS VSS rppd w=1u l=407.41u $ 104.8 kohm

* 16 at the high current density
xqs1 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs2 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs3 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs4 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs5 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs6 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs7 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs8 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs9 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs10 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs11 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs12 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs13 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs14 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs15 s1 sb se VSS npn13G2 Nx=1 selft=0
xqs16 s1 sb se VSS npn13G2 Nx=1 selft=0

* 64 around them
xqt1 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt2 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt3 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt4 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt5 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt6 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt7 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt8 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt9 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt10 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt11 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt12 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt13 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt14 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt15 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt16 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt17 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt18 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt19 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt20 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt21 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt22 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt23 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt24 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt25 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt26 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt27 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt28 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt29 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt30 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt31 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt32 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt33 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt34 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt35 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt36 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt37 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt38 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt39 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt40 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt41 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt42 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt43 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt44 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt45 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt46 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt47 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt48 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt49 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt50 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt51 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt52 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt53 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt54 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt55 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt56 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt57 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt58 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt59 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt60 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt61 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt62 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt63 s2 sb st VSS npn13G2 Nx=1 selft=0
xqt64 s2 sb st VSS npn13G2 Nx=1 selft=0
xrst st se VSS rppd w=1u l=234.30u $ 60.3 kohm, R1
xrse se VSS VSS rppd w=1u l=64.69u $ 16.7 kohm, R2

* Each collector set has its own PMOS diode, so neither set saturates and loads sb with base
* current, which had left the trip bistable. sv compares an eighth of the 16's current with that
* of the 64. Every unit is 12u/2u at 1.5 uA over 0.1 V of source resistor, which sets the ratios.
xrsa VDD sd VSS rppd w=1u l=32.13u $ 8.3 kohm
xmsa s1 s1 sd VDD sg13_lv_pmos w=96u l=2u ng=8 as=20.40p ad=16.32p ps=123.40u pd=98.72u
xrsb VDD sf VSS rppd w=1u l=259.20u $ 66.7 kohm
xmsb s2 s2 sf VDD sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* output
xrso VDD so VSS rppd w=1u l=259.20u $ 66.7 kohm
xmso sv s1 so VDD sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xrsc VDD sc VSS rppd w=1u l=259.20u $ 66.7 kohm
xmsc sn s2 sc VDD sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmsn sn sn sm VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrsm sm VSS VSS rppd w=1u l=259.20u $ 66.7 kohm
xmsv sv sn sw VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrsw sw VSS VSS rppd w=1u l=259.20u $ 66.7 kohm

* BIAS_OK LOGIC
xmap1 ok_n kt VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap2 ok_n kp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap3 ok_n sv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman1 ok_n kt an1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman2 an1 kp an2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xman3 an2 sv VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmop BIAS_OK ok_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
