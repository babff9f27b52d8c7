.subckt cascode_bias VDD VDDH VSS VCAS

* REFERENCE ON VDD
* about 14 uA, and none at all without VDD
xrref VDD nref VSS rppd w=0.5u l=100u
xmref nref nref VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdraw ndraw nref VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hv cascode with its gate on VDD keeps the lv draw device below 1 V
xmhold npg VDD ndraw VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HV PMOS MIRROR
* 1:1, 4u/1u keeps V_SG near 1.1 V so the copy stays saturated with VCAS at 1.6 V
xmpdiode npg npg VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcopy VCAS npg VDDH VDDH sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REPLICA STACK
* 1u hv diode at the current density of the output cascode
xmcas VCAS VCAS nc VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lv diode standing in for node C. 1u/4u puts VCAS near 1.65 V and node C near 0.42 V with the
* 160u cascode, so the on switch leaves deep triode and the sink stays near saturation at ss and 70 C.
xmnode nc nc VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PULL-DOWN WITHOUT VDD
* hv PMOS with its gate on VDD conducts only when VDD is below VCAS - |V_th|
xmpull VSS VDD VCAS VCAS sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLAMP
* two minimum hv diodes in series, a soft clamp on VCAS
xmclamp1 VCAS VCAS nclamp VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclamp2 nclamp nclamp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DECOUPLING
* 10 pF holds VCAS within about 10 mV of a 0.1 pC kick from the cascodes
xcdecouple VCAS VSS cap_cmim w=81.6u l=81.6u
.ends cascode_bias
