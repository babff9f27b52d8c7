.subckt ptat_loop VDD VSS T0 T1 T2 T3 T4 T5 VPP

* LOOP BRANCHES
* unit 10 uA at 30 C, V_SD headroom about 0.3 V at 1.08 V and 0 C
* The va branch runs at four units, which puts V_T ln32 across R_PTAT in place of V_T ln8 and
* scales every offset of the loop by 0.6 with the same diodes. It costs 36 mV of headroom on va.
xmpa va VPP VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=17.00p ad=13.60p ps=103.40u pd=82.72u
xmpb vb VPP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.80p ad=3.40p ps=41.36u pd=20.68u

* DIODES
* Self-heating is off because each diode dissipates under 10 uW (well under 0.1 K), and its thermal
* node turned NaN from the zero start and stalled the operating point.
* four diodes in common centroid with 32, at half the area mismatch of a 1:8 set
xqa1 va va VSS VSS npn13G2 Nx=1 selft=0
xqa2 va va VSS VSS npn13G2 Nx=1 selft=0
xqa3 va va VSS VSS npn13G2 Nx=1 selft=0
xqa4 va va VSS VSS npn13G2 Nx=1 selft=0

* 32 diodes around the four
xqb1 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb2 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb3 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb4 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb5 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb6 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb7 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb8 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb9 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb10 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb11 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb12 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb13 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb14 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb15 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb16 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb17 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb18 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb19 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb20 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb21 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb22 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb23 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb24 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb25 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb26 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb27 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb28 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb29 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb30 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb31 vb vb e8 VSS npn13G2 Nx=1 selft=0
xqb32 vb vb e8 VSS npn13G2 Nx=1 selft=0

* R_PTAT WITH TRIM
* Every bit segment is made larger than its share so that its step is exact with the switch's 10 ohm across it.
* For V_T ln32 the whole array and its switches were then scaled by 1.685, so the switch is now 17 ohm.
* The fixed part carries the residue of the closed switches.
xrpf e8 p5 VSS rppd w=1u l=30.479u $ 7904 ohm, fixed part
xrp5 p5 p4 VSS rppd w=2u l=12.465u $ 1642 ohm, bit 5
xrp4 p4 p3 VSS rppd w=2u l=6.161u $ 829.0 ohm, bit 4
xrp3 p3 p2 VSS rppd w=4u l=6.275u $ 422.4 ohm, bit 3
xrp2 p2 p1 VSS rppd w=8u l=6.503u $ 218.7 ohm, bit 2
xrp1 p1 p0 VSS rppd w=8u l=3.331u $ 116.3 ohm, bit 1
xrp0 p0 VSS VSS rppd w=8u l=1.716u $ 64.2 ohm, bit 0
* switches of about 17 ohm
xsp5 p5 nb5 p4 VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u
xsp4 p4 nb4 p3 VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u
xsp3 p3 nb3 p2 VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u
xsp2 p2 nb2 p1 VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u
xsp1 p1 nb1 p0 VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u
xsp0 p0 nb0 VSS VSS sg13_lv_nmos w=35.01u l=0.13u ng=4 as=8.93p ad=5.95p ps=54.56u pd=36.37u

* TRIM DECODE
* a set bit opens its switch, so higher code means more resistance
xip0 nb0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 nb0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 nb1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 nb1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 nb2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 nb2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip3 nb3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin3 nb3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip4 nb4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin4 nb4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip5 nb5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin5 nb5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ERROR AMPLIFIER
* tail of about 33 uA, short channel to keep VPP light
xmpt nt VPP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.80p ad=3.40p ps=41.36u pd=20.68u
xmnd nt nt VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xmnt tail nt VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* vb on the mirror side makes vb the non-inverting input
* 64 um2 a side for about 0.7 mV of offset, which goes straight into I_P. Its gate load on vb
* is paid for by the larger capacitor below.
xm1 x vb tail VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xm2 vo va tail VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* load at the unit's current density
xml1 x x VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u
xml2 vo x VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u

* The loop bench reads the loop current across this resistor, so keep it in series with the amplifier output.
xrz vo VPP VSS rppd w=2u l=1.28u $ 200 ohm, pole far above crossover

* dominant pole with the branch gates
* The 16-code step of the TFCS loop rings through zero as this changes. With the larger TFCS loop and
* the cascode bias's PTAT copy on VPP, 44, 50, 56, 62 and 68 um square leave at most 0.234, 0.157,
* 0.104, 0.074 and 0.056% at 140 ns over the corners. 62 um left 0.177% at ff, wcs passives and 70 C,
* so it is 70 um.
xcc VPP VDD cap_cmim w=70u l=70u

* START-UP
* The pull on VPP is the threshold current less a copy of the loop's own diode current, read by a
* replica npn at va. It fades out as the loop comes up and has no threshold to flip over, so where
* the supply is too low for the loop to hold itself the start-up settles part way on instead of
* relaxing. A copy of VPP cannot serve as the sense, because the pull itself turns it on.
xqsense cr va VSS VSS npn13G2 Nx=1 selft=0 $ same device as a va diode
xmsr cr cr VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.80p ad=3.40p ps=41.36u pd=20.68u
xmsc s cr VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.80p ad=3.40p ps=41.36u pd=20.68u $ the whole diode current
xmsn s s VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsm n s VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsth n VSS VDD VDD sg13_lv_pmos w=1.2u l=20u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u $ threshold
xmsg n n VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so the pull device can stay small and leak little at 70 C
xmst VPP n VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sixteen times the difference

* WIRING
xcwa va VSS cparasitic c=5f
xcwb vb VSS cparasitic c=8f
xcwp VPP VSS cparasitic c=20f
.ends ptat_loop
