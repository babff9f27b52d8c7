.subckt current_switch VDDH VSS INP INN VCAS P OUT

* SWITCH PAIR
* 80u/0.13u holds node P near 0.3 V with 1.12 V on the gate. L = 0.13u leaks least when off,
* because this device's threshold falls with longer channels.
xmon c INP P VSS sg13_lv_nmos w=80u l=0.13u ng=10 as=16.32p ad=13.6p ps=20.08u pd=3.4u
xmoff d INN P VSS sg13_lv_nmos w=80u l=0.13u ng=10 as=16.32p ad=13.6p ps=20.08u pd=3.4u

* CASCODES
* 180u/0.45u. The charge that node C must take before the cascode cuts off sets the tail of the
* turn-off, and it falls with width, so 180u brings the worst fall under 50 ps.
xmcas OUT VCAS c VSS sg13_hv_nmos w=180u l=0.45u ng=10 as=36.72p ad=30.6p ps=40.08u pd=3.4u
xmdummy dummy VCAS d VSS sg13_hv_nmos w=180u l=0.45u ng=10 as=36.72p ad=30.6p ps=40.08u pd=3.4u

* DUMMY LOAD
* about 200 Ohm, 16 um wide for 7 mA
xrdummy VDDH dummy VSS rppd w=16u l=12.3u

* WIRING
xcc c VSS cparasitic c=10f
xcd d VSS cparasitic c=10f
xcout OUT VSS cparasitic c=30f
.ends current_switch
