.subckt current_switch VDDH VSS INP INN VCAS P OUT

* SWITCH PAIR
* 100u/0.13u holds node P near 0.33 V with 1.12 V on the gate. L = 0.13u leaks least when off,
* because this device's threshold falls with longer channels.
xmon c INP P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u
xmoff d INN P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u

* CASCODES
* 250u/0.45u. The source capacitance at node C sets the tail of
* the turn-off, and going down from 350u brings the fall time from 60 to 53 ps at typical.
xmcas OUT VCAS c VSS sg13_hv_nmos w=250u l=0.45u ng=10 as=51p ad=42.5p ps=54.08u pd=3.4u
xmdummy dummy VCAS d VSS sg13_hv_nmos w=250u l=0.45u ng=10 as=51p ad=42.5p ps=54.08u pd=3.4u

* DUMMY LOAD
* about 200 Ohm, 16 um wide for 7 mA
xrdummy VDDH dummy VSS rppd w=16u l=12.3u
.ends current_switch
