.subckt bias_sink VDDH VSS IBIAS_REF OUT

* HV PMOS MIRROR
* 1:1, long channel so that the copy tracks the 2 V drop across the diode
xmpref IBIAS_REF IBIAS_REF VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcopy nd IBIAS_REF VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HV NMOS DIODE AND SINK
* The sink is fingers of the diode's own 1u width, because one wide finger against a
* 1u diode reads about 20% off through the narrow-width effect. L = 2u holds the copy
* within 1% for OUT between 1.0 and 1.6 V. The PMOS copy above runs at about 1.2 V more
* drain voltage than its diode, so 101 fingers give 105 times IBIAS_REF.
xmnref nd nd VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnsink OUT ng VSS VSS sg13_hv_nmos w=101u l=2u ng=101 as=17.34p ad=17.34p ps=35.68u pd=35.68u

* GATE FILTER
* 180 kOhm and 10 pF, a corner near 90 kHz
xrfilter nd ng VSS rppd w=0.5u l=346u
xcfilter ng VSS cap_cmim w=81.6u l=81.6u

* WIRING
xcout OUT VSS cparasitic c=10f
.ends bias_sink
