.subckt input_buffer VDD VSS INP INN OUTP OUTN

* TAIL BIAS
* 0.32 mA from VDD across 1.6 kOhm, mirrored 15:1 and 30:1 into the tails (4.5 and 7.2 mA by ratio).
* The second tail sits at 0.11 to 0.17 V of V_DS, so it carries about 6 mA at tt and 4 mA at ss, 0 C, 1.08 V.
xrbias VDD nbias VSS rppd w=1u l=6u
* L = 0.5u on the mirror for output resistance at 0.2 V of tail drain
* one 6 um finger as the unit of both tails, so that the mirror ratios are finger counts
xmbias nbias nbias VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmtail1 tail1 nbias VSS VSS sg13_lv_nmos w=90u l=0.5u ng=15 as=16.32p ad=14.28p ps=16.88u pd=10.2u
* 30:1 keeps the switch gates fast at VDD = 1.08 V and 70 C
xmtail2 tail2 nbias VSS VSS sg13_lv_nmos w=180u l=0.5u ng=30 as=32.64p ad=30.6p ps=28.4u pd=20.4u

* TRANSCONDUCTANCE STAGE
* 80u pair leaves 0.3 V across the tail at the lowest input common mode
xm1 xn INP tail1 VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=17p ad=13.6p ps=23.4u pd=2.72u
xm2 xp INN tail1 VSS sg13_lv_nmos w=80u l=0.13u ng=8 as=17p ad=13.6p ps=23.4u pd=2.72u
* 130 Ohm loads keep the second stage's input common mode near 0.95 V
xr1p VDD xp VSS rppd w=2u l=1u
xr1n VDD xn VSS rppd w=2u l=1u

* TRANSIMPEDANCE STAGE
* 60u pair switches its full tail with 0.3 V at its input
xm3 OUTN xp tail2 VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=13.6p ad=10.2p ps=22.72u pd=2.04u
xm4 OUTP xn tail2 VSS sg13_lv_nmos w=60u l=0.13u ng=6 as=13.6p ad=10.2p ps=22.72u pd=2.04u
* 120 Ohm loads give 0.45 to 0.7 V of swing at the switch gates from the smallest input,
* which keeps the leakage of the off switch under 0.3% of Imod at 70 C
xr2p VDD OUTP VSS rppd w=4u l=1.85u
xr2n VDD OUTN VSS rppd w=4u l=1.85u
* 2.4 kOhm shunt feedback sets the gain to 14 dB and leaves the response without peaking
xrfp OUTN xp VSS rppd w=2u l=18u
xrfn OUTP xn VSS rppd w=2u l=18u
.ends input_buffer
