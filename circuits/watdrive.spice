.include ptat_loop.spice
.include tfcs_loop.spice
.include bias_chain.spice
.include comparator.spice
.include cal_logic.spice
.include core.spice
.include bias_sink.spice
.include cascode_bias.spice

.subckt watdrive VDD VDDH VSS DP DN OUT IREF CLK RST_N DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* BANDGAP LOOPS
xptat VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VPP ptat_loop
xtfcs VDD VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VPP VPT tfcs_loop

* SUBTRACTION AND BIAS REFERENCES
xchain VDD VSS VPP VPT IMOD_REF IBIAS_REF ITF_CAL BIAS_OK bias_chain

* CALIBRATION
xcomparator VDD VSS ITF_CAL IREF CLKC CMP comparator
xlogic VDD VSS CLK RST_N BIAS_OK CMP CLKC DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 cal_logic

* OUTPUT STAGE
xcascode VDD VDDH VSS VPP VCAS cascode_bias
xcore VDD VDDH VSS DP DN VCAS IMOD_REF OUT core
xbias VDDH VSS IBIAS_REF OUT bias_sink

* ROUTING BETWEEN BLOCKS
xcw_modref IMOD_REF VSS cparasitic c=40f
xcw_biasref IBIAS_REF VSS cparasitic c=40f
xcw_itfcal ITF_CAL VSS cparasitic c=20f
xcw_vcas VCAS VSS cparasitic c=30f
.ends watdrive
