.subckt input_buffer VDD VSS INP INN OUTP OUTN

* TAIL BIAS
* 0.32 mA from VDD across 1.6 kOhm, mirrored 21:1 and 49:1 into the tails (6.7 and 15.7 mA by ratio).
* The second tail sits at 0.09 to 0.15 V of V_DS, so it carries about 8 mA at tt and 5.5 mA at ss, 70 C
* and 1.08 V. Its ratio is set for that current, not for saturation.
xrbias VDD nbias VSS rppd w=1u l=6u
* L = 0.5u on the mirror for output resistance at 0.2 V of tail drain
* one 6 um finger as the unit of both tails, so that the mirror ratios are finger counts
xmbias nbias nbias VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=6.68u pd=6.68u
xmtail1 tail1 nbias VSS VSS sg13_lv_nmos w=126u l=0.5u ng=21 as=22.44p ad=22.44p ps=13.48u pd=13.48u
xmtail2 tail2 nbias VSS VSS sg13_lv_nmos w=294u l=0.5u ng=49 as=51p ad=51p ps=23u pd=23u

* TRANSCONDUCTANCE STAGE
* 130u pair for gain without a larger drop across the loads. With the input at VDD at ff, 70 C and
* 1.32 V the drop already takes the pair close to triode, so the first stage carries no more current.
xm1 xn INP tail1 VSS sg13_lv_nmos w=130u l=0.13u ng=13 as=23.8p ad=23.8p ps=14.76u pd=14.76u
xm2 xp INN tail1 VSS sg13_lv_nmos w=130u l=0.13u ng=13 as=23.8p ad=23.8p ps=14.76u pd=14.76u
* 100 Ohm loads keep the second stage's input common mode near 0.8 V at ss and 1.08 V
xr1p VDD xp VSS rppd w=2.7u l=1u
xr1n VDD xn VSS rppd w=2.7u l=1u

* TRANSIMPEDANCE STAGE
* 70u pair, so that the first stage's swing steers most of the second tail
xm3 OUTN xp tail2 VSS sg13_lv_nmos w=70u l=0.13u ng=7 as=13.6p ad=13.6p ps=12.72u pd=12.72u
xm4 OUTP xn tail2 VSS sg13_lv_nmos w=70u l=0.13u ng=7 as=13.6p ad=13.6p ps=12.72u pd=12.72u
* 120 Ohm loads. The low switch gate falls to 0.3 V at ss, 70 C and 1.08 V, so the on switch hands
* its current over early in the gate edge, which sets the fall of Imod there.
xr2p VDD OUTP VSS rppd w=4u l=1.85u
xr2n VDD OUTN VSS rppd w=4u l=1.85u
* 4.5 kOhm shunt feedback leaves the response without peaking
xrfp OUTN xp VSS rppd w=2u l=34u
xrfn OUTP xn VSS rppd w=2u l=34u
.ends input_buffer
