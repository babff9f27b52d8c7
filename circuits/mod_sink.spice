.subckt mod_sink VSS IMOD_REF P

* REFERENCE DIODE
* two 10u/2u fingers, 40 um2 for a sigma(Vth) near 0.6 mV
xmref IMOD_REF IMOD_REF VSS VSS sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.4p ps=21.36u pd=0.68u

* SINK
* 110 copies of the reference as 220 fingers of one device. Node P sits near 0.29 V, 70 mV
* below the diode, and output conductance and switch leakage cost about 4.5% at OUT, so the
* count is set from the whole-circuit run for 105 times IMOD_REF.
xmsink P IMOD_REF VSS VSS sg13_lv_nmos w=2200u l=2u ng=220 as=377.4p ad=374.0p ps=95.88u pd=74.80u

* WIRING
xcg IMOD_REF VSS cparasitic c=20f
xcp P VSS cparasitic c=30f
.ends mod_sink
