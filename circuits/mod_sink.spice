.subckt mod_sink VDD VSS IMOD_REF P VCAS

* REFERENCE
* two 20u/2u fingers, 80 um2 for a sigma(Vth) near 0.4 mV; 20 um fingers halve the extracted
* device count of the sink against 10 um ones, and IMOD_REF is twice the difference to match
* The drain takes IMOD_REF and the gate is driven by the amplifier below, so that the
* reference runs at the drain voltage of the sink.
xmref IMOD_REF gate VSS VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=6.8p ps=41.36u pd=0.68u

* SINK
* 52.5 copies of the reference as 105 fingers of one device
xmsink P gate VSS VSS sg13_lv_nmos w=2100u l=2u ng=105 as=360.4p ad=360.4p ps=56.04u pd=56.04u

* START-UP
* The amplifier alone would take about 8 us to charge the 30 pF sink gate, so this diode
* passes IMOD_REF to the gate until the reference drain is within a threshold of it.
xmstart IMOD_REF IMOD_REF gate VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD WITHOUT VCAS
* Without VCAS node P sits at 0 V and the amplifier would rail the gate, so that the sink would
* ask for 1.4 to 2 times Imod once VDDH returns. Until VCAS passes two hv thresholds (1.15 to
* 1.55 V over the corners, against 1.57 to 1.65 V in operation) the reference is held as a diode
* instead, which overrides the 1.3 uA amplifier output. A single threshold lets go while P is
* still far below its level, and the amplifier then drives the reference into triode.
xmvfol VDD VCAS vshift VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv gate on VCAS
xmvsink vshift VDD VSS VSS sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 uA
xmvflag hold vshift VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second hv threshold, wide to pull hold fully low at ss
xmhup hold VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.25 uA
xmhold IMOD_REF hold gate VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few kohm against 1.3 uA

* DRAIN MATCHING AMPLIFIER
* Node P sits anywhere from 0.19 to 0.44 V over the corners and the sink gains about 3% for
* every 100 mV of drain, so the reference drain is held at the level of P instead of at its
* own V_GS. P is sensed through a filter because it steps with every data edge.
xrsense P psense VSS rppd w=0.5u l=192u                         $ 100 kohm
xcsense psense VSS cap_cmim w=26u l=26u                         $ 1 pF
xrbias nbias VSS VSS rppd w=0.5u l=230u                          $ 120 kohm, about 5 uA
xmbias nbias nbias VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.36p ad=1.02p ps=5.36u pd=4.02u
* a quarter of the bias puts the loop crossover near 2 MHz, well below the pole at IMOD_REF
xmtail tail nbias VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pair and loads are larger than the 4u/1u and 2u/2u of the first cut, which gave about 7 mV of
* offset, because the reference tracks P only to the amplifier's offset. 16u/4u pairs over 6u/8u
* loads took the margin to 65 degrees and lost the operating point at fast_hot.
xmin1 n1 IMOD_REF tail VDD sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmin2 vo psense tail VDD sg13_lv_pmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmload1 n1 n1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload2 vo n1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrz vo gate VSS rppd w=2u l=1.28u $ 200 ohm, the loop bench reads the amplifier current across it
.ends mod_sink
