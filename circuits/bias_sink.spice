.subckt bias_sink VDDH VSS IBIAS_REF OUT

* HV PMOS MIRROR
* Each side is a 2u-long device under a 0.5u-long one on the same gate. The upper devices
* take the drain difference (about 2.0 V on the input side, 1.6 V on the copy), so the
* lower pair runs within a few mV of equal drain voltage.
xmpref pa IBIAS_REF VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmprc IBIAS_REF IBIAS_REF pa VDDH sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcopy pb IBIAS_REF VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcc nd IBIAS_REF pb VDDH sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HV NMOS DIODE AND SINK
* 105 fingers of the diode's own 1u width, because one wide finger against a 1u diode
* reads about 20% off through the narrow-width effect. The same split into a 4u-long
* lower and 1u-long upper device holds the copy within 1% for OUT between 1.0 and 2.0 V.
xmnref na nd VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrc nd nd na VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnsink nb ng VSS VSS sg13_hv_nmos w=105u l=4u ng=105 as=18.02p ad=18.02p ps=37.04u pd=37.04u
xmnsc OUT ng nb VSS sg13_hv_nmos w=105u l=1u ng=105 as=18.02p ad=18.02p ps=37.04u pd=37.04u

* GATE FILTER
* 180 kOhm and 10 pF, a corner near 90 kHz
xrfilter nd ng VSS rppd w=0.5u l=346u
xcfilter ng VSS cap_cmim w=81.6u l=81.6u

* START-UP BYPASS
* The filter alone leaves Ibias 10% low 8 us after power-up. A switch shorts the resistor
* until a 1.5 pF timer, charged by a 1/24 copy of IBIAS_REF, passes the threshold of three
* inverters, 4 to 6.6 us after the supply ramp starts. By then calibration is done and the
* filter capacitor has followed the diode.
xmtimer timer IBIAS_REF VDDH VDDH sg13_hv_pmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctimer timer VSS cap_cmim w=31.6u l=31.6u
xmtp1 timer_n timer VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn1 timer_n timer VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp2 timer_p timer_n VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn2 timer_p timer_n VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtp3 bypass timer_p VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn3 bypass timer_p VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbypass nd bypass ng VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRING
xcout OUT VSS cparasitic c=10f
.ends bias_sink
