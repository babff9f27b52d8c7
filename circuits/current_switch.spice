.subckt current_switch VDDH VSS INP INN VCAS P OUT

* SWITCH PAIR
* 100u/0.13u holds node P near 0.3 V with 1.12 V on the gate, which keeps the sink out of deep
* triode at ss and 70 C. L = 0.13u leaks least when off, because this device's threshold falls
* with longer channels.
xmon c INP P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u
xmoff d INN P VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=20.4p ad=17p ps=24.08u pd=3.4u

* CASCODES
* 160u/0.45u. After the switch turns off, node C must rise by the cascode's overdrive before the
* cascode cuts off. That charge falls with the square root of the width and sets the tail of the
* fall, so 160u brings the worst fall under 50 ps on the schematic.
xmcas OUT VCAS c VSS sg13_hv_nmos w=160u l=0.45u ng=10 as=32.64p ad=27.2p ps=36.08u pd=3.4u
xmdummy dummy VCAS d VSS sg13_hv_nmos w=160u l=0.45u ng=10 as=32.64p ad=27.2p ps=36.08u pd=3.4u

* DUMMY LOAD
* about 200 Ohm, 16 um wide for 7 mA
xrdummy VDDH dummy VSS rppd w=16u l=12.3u
.ends current_switch
