.subckt tfcs_loop VDD VSS T0 T1 T2 T3 T4 T5 VPP VPT

* LOOP BRANCHES
* 30 uA a branch, same W/L and area as the compared and delivered copies (90 um2)
xmta va VPT VDD VDD sg13_lv_pmos w=45u l=2u ng=3 as=10.20p ad=10.20p ps=61.36u pd=61.36u
xmtb vb VPT VDD VDD sg13_lv_pmos w=45u l=2u ng=3 as=10.20p ad=10.20p ps=61.36u pd=61.36u

* Self-heating is off as in the PTAT loop. The single diode would run about 0.25 K warm at
* 30 uA, an offset that the calibration takes out.
* single diode
xqa va va VSS VSS npn13G2 Nx=1 selft=0

* eight diodes around the single one for V_T ln8
xqb1 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb2 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb3 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb4 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb5 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb6 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb7 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb8 vb vb eb VSS npn13G2 Nx=1 selft=0

* TRIMMED RESISTORS
* The three arrays are copies of the PTAT array scaled in resistance, with switch widths scaled the other way.
* R_A at va, V_BE term
xraf va a5 VSS rppd w=1u l=117.317u $ 30227 ohm, fixed part
xra5 a5 a4 VSS rppd w=1u l=24.149u $ 6277.5 ohm, bit 5
xra4 a4 a3 VSS rppd w=1u l=12.061u $ 3170.0 ohm, bit 4
xra3 a3 a2 VSS rppd w=1u l=6.013u $ 1615.4 ohm, bit 3
xra2 a2 a1 VSS rppd w=2u l=6.219u $ 836.5 ohm, bit 2
xra1 a1 a0 VSS rppd w=2u l=3.179u $ 444.6 ohm, bit 1
xra0 a0 VSS VSS rppd w=4u l=3.529u $ 245.2 ohm, bit 0
* switches of about 64 ohm
xsa5 a5 nb5 a4 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsa4 a4 nb4 a3 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsa3 a3 nb3 a2 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsa2 a2 nb2 a1 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsa1 a1 nb1 a0 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsa0 a0 nb0 VSS VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* R_A at vb
xrbf vb b5 VSS rppd w=1u l=117.317u $ 30227 ohm, fixed part
xrb5 b5 b4 VSS rppd w=1u l=24.149u $ 6277.5 ohm, bit 5
xrb4 b4 b3 VSS rppd w=1u l=12.061u $ 3170.0 ohm, bit 4
xrb3 b3 b2 VSS rppd w=1u l=6.013u $ 1615.4 ohm, bit 3
xrb2 b2 b1 VSS rppd w=2u l=6.219u $ 836.5 ohm, bit 2
xrb1 b1 b0 VSS rppd w=2u l=3.179u $ 444.6 ohm, bit 1
xrb0 b0 VSS VSS rppd w=4u l=3.529u $ 245.2 ohm, bit 0
* switches of about 64 ohm
xsb5 b5 nb5 b4 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsb4 b4 nb4 b3 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsb3 b3 nb3 b2 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsb2 b2 nb2 b1 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsb1 b1 nb1 b0 VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsb0 b0 nb0 VSS VSS sg13_lv_nmos w=9.00u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* R_B under the eight diodes, V_T ln8 term
xrrf eb r5 VSS rppd w=1u l=18.160u $ 4738 ohm, fixed part
xrr5 r5 r4 VSS rppd w=2u l=7.362u $ 984.0 ohm, bit 5
xrr4 r4 r3 VSS rppd w=2u l=3.584u $ 496.9 ohm, bit 4
xrr3 r3 r2 VSS rppd w=4u l=3.653u $ 253.2 ohm, bit 3
xrr2 r2 r1 VSS rppd w=8u l=3.790u $ 131.1 ohm, bit 2
xrr1 r1 r0 VSS rppd w=8u l=1.888u $ 69.7 ohm, bit 1
xrr0 r0 VSS VSS rppd w=8u l=0.920u $ 38.4 ohm, bit 0
* switches of about 10 ohm
xsr5 r5 nb5 r4 VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u
xsr4 r4 nb4 r3 VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u
xsr3 r3 nb3 r2 VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u
xsr2 r2 nb2 r1 VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u
xsr1 r1 nb1 r0 VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u
xsr0 r0 nb0 VSS VSS sg13_lv_nmos w=58.50u l=0.13u ng=4 as=14.92p ad=9.95p ps=89.79u pd=59.86u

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
* tail of about 65 uA from PTAT, so the amplifier runs before the TFCS branches do
* short channel to keep the PTAT gate line light
xmpt nt VPP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.20p ad=6.80p ps=62.04u pd=41.36u
xmnd nt nt VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xmnt tail nt VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* vb on the mirror side makes vb the non-inverting input
* narrow pair for a high V_GS, which keeps the tail out of triode near 1.0 V
xm1 x vb tail VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xm2 vo va tail VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* load at the branch current density
xml1 x x VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=13.60p ad=10.20p ps=82.72u pd=62.04u
xml2 vo x VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=13.60p ad=10.20p ps=82.72u pd=62.04u

* The loop bench reads the loop current across this resistor, so keep it in series with the amplifier output.
xrz vo VPT VSS rppd w=2u l=1.28u $ 200 ohm, pole far above crossover

* dominant pole with the branch gates
xcc VPT VDD cap_cmim w=10u l=10u

* START-UP
* Release reads the loop's own diode current through a replica npn at va. In the dead band R_A takes
* the whole branch current and the diodes carry almost nothing (va near 0.4 V in the stalls of the
* first cut), while a running loop puts 7.6 to 12 uA into each diode. Nothing is injected into va
* or vb, so the replica sees the loop alone.
xqsense cr va VSS VSS npn13G2 Nx=1 selft=0 $ same device as the single loop diode
xmsr cr cr VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u $ wide, holds cr at 0.55 V or more, out of saturation
xmsc d cr VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.70p ad=1.70p ps=10.68u pd=10.68u $ half the diode current
xmdn d nt VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ PTAT sink, 0.34 to 0.75 uA

* A second sink acts only while the start-up is on. The start-up lets go at 1.4 to 3 uA of diode
* current and comes back below half of that, and the decision has no stable state in between.
xmdh d nt dh VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xmdn
xmdhs dh start VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
xmstp start d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
xmstn start d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The amplifier is dead while both nodes sit below its input range, so a PTAT unit pulls VPT down until release.
xmpu VPT start pu VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xmpl pu nt VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 8 uA

* WIRING
xcwa va VSS cparasitic c=8f
xcwb vb VSS cparasitic c=10f
xcwt VPT VSS cparasitic c=20f
.ends tfcs_loop
