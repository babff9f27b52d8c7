.subckt tfcs_loop VDD VSS T0 T1 T2 T3 T4 T5 VPP VPT

* LOOP BRANCHES
* 30 uA a branch, same W/L and area as the compared and delivered copies (90 um2)
xmta va VPT VDD VDD sg13_lv_pmos w=45u l=2u ng=3 as=10.20p ad=10.20p ps=61.36u pd=61.36u
xmtb vb VPT VDD VDD sg13_lv_pmos w=45u l=2u ng=3 as=10.20p ad=10.20p ps=61.36u pd=61.36u

* DIODES
* Eight against 128 in common centroid, the eight in the middle. One against eight spread I_TF by
* 1.9% in mismatch from the npn13G2 area alone, and the eight also lower va by about 45 mV, which the
* amplifier needs at ss and 0 C. Self-heating is off as in the PTAT loop.
* eight at va
xqa1 va va VSS VSS npn13G2 Nx=1 selft=0
xqa2 va va VSS VSS npn13G2 Nx=1 selft=0
xqa3 va va VSS VSS npn13G2 Nx=1 selft=0
xqa4 va va VSS VSS npn13G2 Nx=1 selft=0
xqa5 va va VSS VSS npn13G2 Nx=1 selft=0
xqa6 va va VSS VSS npn13G2 Nx=1 selft=0
xqa7 va va VSS VSS npn13G2 Nx=1 selft=0
xqa8 va va VSS VSS npn13G2 Nx=1 selft=0

* 128 around them
xqb1 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb2 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb3 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb4 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb5 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb6 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb7 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb8 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb9 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb10 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb11 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb12 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb13 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb14 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb15 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb16 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb17 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb18 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb19 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb20 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb21 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb22 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb23 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb24 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb25 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb26 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb27 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb28 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb29 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb30 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb31 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb32 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb33 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb34 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb35 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb36 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb37 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb38 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb39 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb40 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb41 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb42 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb43 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb44 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb45 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb46 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb47 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb48 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb49 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb50 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb51 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb52 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb53 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb54 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb55 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb56 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb57 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb58 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb59 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb60 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb61 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb62 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb63 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb64 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb65 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb66 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb67 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb68 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb69 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb70 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb71 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb72 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb73 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb74 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb75 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb76 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb77 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb78 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb79 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb80 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb81 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb82 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb83 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb84 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb85 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb86 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb87 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb88 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb89 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb90 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb91 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb92 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb93 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb94 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb95 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb96 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb97 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb98 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb99 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb100 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb101 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb102 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb103 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb104 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb105 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb106 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb107 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb108 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb109 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb110 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb111 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb112 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb113 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb114 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb115 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb116 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb117 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb118 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb119 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb120 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb121 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb122 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb123 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb124 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb125 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb126 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb127 vb vb eb VSS npn13G2 Nx=1 selft=0
xqb128 vb vb eb VSS npn13G2 Nx=1 selft=0

* TRIMMED RESISTORS
* The three arrays are copies of the PTAT array scaled in resistance, with switch widths scaled the other way.
* R_A at va, V_BE term
xraf va a5 VSS rppd w=1u l=117.952u $ 30390 ohm, fixed part
xra5 a5 a4 VSS rppd w=1u l=24.281u $ 6311.4 ohm, bit 5
xra4 a4 a3 VSS rppd w=1u l=12.128u $ 3187.1 ohm, bit 4
xra3 a3 a2 VSS rppd w=1u l=6.047u $ 1624.1 ohm, bit 3
xra2 a2 a1 VSS rppd w=2u l=6.254u $ 841.0 ohm, bit 2
xra1 a1 a0 VSS rppd w=2u l=3.198u $ 447.0 ohm, bit 1
xra0 a0 VSS VSS rppd w=4u l=3.550u $ 246.5 ohm, bit 0
* switches of about 64 ohm
xsa5 a5 nb5 a4 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsa4 a4 nb4 a3 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsa3 a3 nb3 a2 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsa2 a2 nb2 a1 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsa1 a1 nb1 a0 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsa0 a0 nb0 VSS VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u

* R_A at vb
xrbf vb b5 VSS rppd w=1u l=117.952u $ 30390 ohm, fixed part
xrb5 b5 b4 VSS rppd w=1u l=24.281u $ 6311.4 ohm, bit 5
xrb4 b4 b3 VSS rppd w=1u l=12.128u $ 3187.1 ohm, bit 4
xrb3 b3 b2 VSS rppd w=1u l=6.047u $ 1624.1 ohm, bit 3
xrb2 b2 b1 VSS rppd w=2u l=6.254u $ 841.0 ohm, bit 2
xrb1 b1 b0 VSS rppd w=2u l=3.198u $ 447.0 ohm, bit 1
xrb0 b0 VSS VSS rppd w=4u l=3.550u $ 246.5 ohm, bit 0
* switches of about 64 ohm
xsb5 b5 nb5 b4 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsb4 b4 nb4 b3 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsb3 b3 nb3 b2 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsb2 b2 nb2 b1 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsb1 b1 nb1 b0 VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u
xsb0 b0 nb0 VSS VSS sg13_lv_nmos w=8.95u l=0.13u ng=1 as=3.04p ad=3.04p ps=18.58u pd=18.58u

* R_B under the 128 diodes, V_T ln16 term
xrrf eb r5 VSS rppd w=1u l=20.796u $ 5416 ohm, fixed part
xrr5 r5 r4 VSS rppd w=2u l=8.453u $ 1124.7 ohm, bit 5
xrr4 r4 r3 VSS rppd w=2u l=4.135u $ 568.0 ohm, bit 4
xrr3 r3 r2 VSS rppd w=4u l=4.214u $ 289.4 ohm, bit 3
xrr2 r2 r1 VSS rppd w=8u l=4.370u $ 149.8 ohm, bit 2
xrr1 r1 r0 VSS rppd w=8u l=2.196u $ 79.7 ohm, bit 1
xrr0 r0 VSS VSS rppd w=8u l=1.090u $ 43.9 ohm, bit 0
* switches of about 11 ohm
xsr5 r5 nb5 r4 VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u
xsr4 r4 nb4 r3 VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u
xsr3 r3 nb3 r2 VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u
xsr2 r2 nb2 r1 VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u
xsr1 r1 nb1 r0 VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u
xsr0 r0 nb0 VSS VSS sg13_lv_nmos w=51.18u l=0.13u ng=4 as=13.05p ad=8.70p ps=78.81u pd=52.54u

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
* W/L of 8 for a high V_GS, which keeps the tail out of triode near 1.0 V, at 72 um2 for the offset.
* At 32u/4u the gate load on va and vb left 43 degrees of margin.
xm1 x vb tail VSS sg13_lv_nmos w=24u l=3u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xm2 vo va tail VSS sg13_lv_nmos w=24u l=3u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u

* load at the branch current density
xml1 x x VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=13.60p ad=10.20p ps=82.72u pd=62.04u
xml2 vo x VDD VDD sg13_lv_pmos w=60u l=2u ng=6 as=13.60p ad=10.20p ps=82.72u pd=62.04u

* The loop bench reads the loop current across this resistor, so keep it in series with the amplifier output.
xrz vo VPT VSS rppd w=2u l=1.28u $ 200 ohm, pole far above crossover

* dominant pole with the branch gates
xcc VPT VDD cap_cmim w=28u l=28u

* START-UP
* The pull on VPT is a PTAT threshold less half the loop's own diode current, read by a replica of
* the eight npn at va. It fades out as the loop comes up and has no decision to flip, so below the
* regulation floor it settles part way on instead of relaxing. In the dead band R_A takes the whole
* branch current and the replica reads almost nothing. The amplifier is dead while both nodes sit
* below its input range, so the pull acts on VPT and nothing is injected into va or vb.
xqsense1 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense2 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense3 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense4 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense5 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense6 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense7 cr va VSS VSS npn13G2 Nx=1 selft=0
xqsense8 cr va VSS VSS npn13G2 Nx=1 selft=0
xmsr cr cr VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.40p ad=3.40p ps=20.68u pd=20.68u $ wide, holds cr at 0.55 V or more, out of saturation
xmsc s cr VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.70p ad=1.70p ps=10.68u pd=10.68u $ half the diode current
xmsn s s VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, so n falls to about 16 mV
xmsm n s VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsth n VPP VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ threshold, 1.3 to 2 uA against 4.6 to 7.4 uA of sense
xmsg n n VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, so the pull device can stay small
* At 5u/4u the pull device leaked 45 nA at fast_hot with n at 32 mV, which moved I_TF by 0.08%.
xmst VPT n VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four times the difference

* WIRING
xcwa va VSS cparasitic c=8f
xcwb vb VSS cparasitic c=10f
xcwt VPT VSS cparasitic c=20f
.ends tfcs_loop

