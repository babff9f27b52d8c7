.subckt current_switch VDDH VSS INP INN VCAS P OUT

* SWITCH PAIR
* 100u/0.13u holds node P near 0.29 V with 1.1 V on the gate, which keeps the sink in saturation
xmon c INP P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u
xmoff d INN P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u

* CASCODES
* 350u/0.45u, V_ov about 0.3 V at 7.2 mA, sized for speed with about 0.15 pF of drain on OUT
xmcas OUT VCAS c VSS sg13_hv_nmos w=350u l=0.45u ng=14 as=68p ad=59.5p ps=55.44u pd=4.76u
xmdummy dummy VCAS d VSS sg13_hv_nmos w=350u l=0.45u ng=14 as=68p ad=59.5p ps=55.44u pd=4.76u

* DUMMY LOAD
* about 200 Ohm, 16 um wide for 7 mA
xrdummy VDDH dummy VSS rppd w=16u l=12.3u

* WIRING
xcc c VSS cparasitic c=10f
xcd d VSS cparasitic c=10f
xcout OUT VSS cparasitic c=30f
.ends current_switch
