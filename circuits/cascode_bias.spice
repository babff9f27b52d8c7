.subckt cascode_bias VDD VDDH VSS VPP VCAS

* REFERENCE ON VDD
* The replica must run at the output cascode's current density (32 to 45 uA/um as Imod rises from
* 0 to 70 C), or node C falls below the replica's node by the difference in V_GS. A resistor from VDD
* gave 8 to 44 uA over the corners, so the current is a PTAT copy, which follows the calibrated Imod
* over temperature and process. Nothing flows without VDD or before the loops run.
xmrp nref VPP VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u $ about 4 PTAT units, 34 to 44 uA
xmref nref nref VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=3.40p ad=3.40p ps=20.68u pd=20.68u
xmdraw ndraw nref VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=3.40p ad=3.40p ps=20.68u pd=20.68u
* hv cascode with its gate on VDD keeps the lv draw device below 1 V; wide, so that the draw
* device keeps 0.25 V of drain at ss and 1.08 V
xmhold npg VDD ndraw VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=4.25p ad=4.25p ps=24.68u pd=24.68u

* HV PMOS MIRROR
* 1:1, 8u/1u keeps the copy saturated with VCAS at 1.9 V and VDDH at 3.0 V
xmpdiode npg npg VDDH VDDH sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpcopy VCAS npg VDDH VDDH sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* REPLICA STACK
* 1u hv diode, same length as the output cascode
xmcas VCAS VCAS nc VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lv diode standing in for node C, near 0.5 V at the replica current, so node C sits at 0.45 to
* 0.49 V over the corners and P at 0.2 V or more at ss and 70 C
xmnode nc nc VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PULL-DOWN WITHOUT VDD
* hv PMOS with its gate on VDD, on when VDD is below VCAS - |V_th|. At ss, 70 C and 1.08 V VCAS stands
* about 0.77 V above VDD, and it takes about 4 uA of the replica's current in normal operation.
xmpull VSS VDD VCAS VCAS sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CLAMP
* Two long hv diodes in series, a soft clamp on VCAS. Minimum-length diodes took 4 to 18 uA from
* the replica in operation, so its density moved with the corner.
xmclamp1 VCAS VCAS nclamp VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclamp2 nclamp nclamp VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DECOUPLING
* 30 pF, three times the 10 pF that holds VCAS against the cascodes' kicks, because the replica's
* 34 to 44 uA charged 10 pF fast enough for the sink's hold to let go before node P reached its level
* when VDDH returned, and the laser peaked at 1.25 times its settled current.
xcdecouple VCAS VSS cap_cmim w=141.3u l=141.3u
.ends cascode_bias
