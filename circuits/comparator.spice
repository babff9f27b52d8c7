.subckt comparator VDD VSS INP INN CLKC OUTP

* INPUT LOADS
* 139 squares give 18 kOhm, so 30 uA sits near 0.54 V, below the 0.7 V pin limit
xrin INN VSS VSS rppd w=2u l=139u b=0
* 0.37 um longer than the IREF load, half a trim step (0.27%) more resistance
xrip INP VSS VSS rppd w=2u l=139.37u b=0
xcwp INP VSS cparasitic c=10f $ route from the bias chain
xcwn INN VSS cparasitic c=10f $ route from the IREF pad

* PREAMPLIFIER
* 40 um2 a side for 0.9 mV of pair Vth mismatch, near weak inversion at 10 uA
xm1 pre_n INP tail VSS sg13_lv_nmos w=40u l=1u ng=4 as=5.1p ad=3.4p ps=31u pd=21u
xm2 pre_p INN tail VSS sg13_lv_nmos w=40u l=1u ng=4 as=5.1p ad=3.4p ps=31u pd=21u
* resistor tail, since the pair sources sit near 0.3 V and leave no room for a current source
xrtail tail VSS VSS rppd w=1u l=60u b=0 $ 16 kOhm, 20 uA at 0.3 V
* 20 kOhm loads set a gain near 4 and keep the latch inputs near VDD - 0.2 V
xrlp VDD pre_n VSS rppd w=1u l=78u b=0
xrln VDD pre_p VSS rppd w=1u l=78u b=0
* 100 fF a side holds the latch kickback to a few mV, because the differential kick opposes the decision
xcmp pre_p VSS cap_cmim w=8u l=8u
xcmn pre_n VSS cap_cmim w=8u l=8u
xcpp pre_p VSS cparasitic c=3f $ preamp to latch wiring
xcpn pre_n VSS cparasitic c=3f $ preamp to latch wiring

* STRONGARM LATCH
* pre_p rises with I(INP), so the left side falls first and sets OUTP
* narrow tail, so the pair integrates its input longer before the latch regenerates
xm3 tail_l CLKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
* input pair of 4 um2 a side, 2.8 mV of pair mismatch before the preamp gain divides it
xm4 x_l pre_p tail_l VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.0p ad=0.68p ps=8.1u pd=5.4u
xm5 x_r pre_n tail_l VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.0p ad=0.68p ps=8.1u pd=5.4u
* cross-coupled pairs of 2 um2 for matching, still resolving in a few ns against 50 ns allowed
xm6 lat_l lat_r x_l VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm7 lat_r lat_l x_r VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm8 lat_l lat_r VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm9 lat_r lat_l VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* precharge of outputs and inner nodes while CLKC is low, minimum length for a fast reset
xm10 lat_l CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm11 lat_r CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm12 x_l CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xm13 x_r CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xclp lat_l VSS cparasitic c=2f $ latch internal wiring
xcln lat_r VSS cparasitic c=2f $ latch internal wiring

* LATCH OUTPUT INVERTERS
* Threshold near 0.3 V (weak PMOS, strong NMOS). Both StrongARM outputs dip together before one
* recovers, and a mid-rail threshold let set and reset rise at once and glitch OUTP near the trip point.
xm14 set lat_l VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xm15 set lat_l VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm16 reset lat_r VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xm17 reset lat_r VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* SR LATCH
* NOR pair, q_n falls when set rises. Stacked PMOS at twice the width to match the NMOS pull-down.
xm18 q_n_mid set VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.2u pd=5.2u
xm19 q_n q q_n_mid VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.2u pd=5.2u
xm20 q_n set VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
xm21 q_n q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
xm22 q_mid reset VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.2u pd=5.2u
xm23 q q_n q_mid VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.76p ad=0.76p ps=5.2u pd=5.2u
xm24 q reset VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
xm25 q q_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u

* OUTPUT
* standard-cell size, and a dummy inverter on q keeps both latch nodes equally loaded
xm26 OUTP q_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.9u pd=2.9u
xm27 OUTP q_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
xm28 dummy q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.9u pd=2.9u
xm29 dummy q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.2u pd=2.2u
xco OUTP VSS cparasitic c=5f $ route to cal_logic
.ends comparator
