.subckt current_switch VDDH VSS INP INN VCAS P OUT

* SWITCH PAIR
* 120u/0.13u holds node P at 0.2 V or more at ss, 70 C and 1.08 V, where the gate rises only to
* about 1.05 V and 100u left P at 0.196 V with the switch saturated. L = 0.13u leaks least when off, because this device's threshold falls
* with longer channels.
xmon c INP P VSS sg13_lv_nmos w=120u l=0.13u ng=10 as=24.5p ad=20.4p ps=28.1u pd=3.4u
xmoff d INN P VSS sg13_lv_nmos w=120u l=0.13u ng=10 as=24.5p ad=20.4p ps=28.1u pd=3.4u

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
