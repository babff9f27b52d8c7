* OUTPUT STAGE OF THE HELD DECK
* The search deck loads IMOD_REF and IBIAS_REF with the reference side alone. The held deck adds the
* whole output stage after the shared circuit, so the shared devices keep their draw.

* STATIC DATA
vdata data 0 1
xsource vdd dp dn data cml_source
xcascode vdd vddh 0 vpp vcas cascode_bias
xcore vdd vddh 0 dp dn vcas imod_ref out core
xbias vddh 0 ibias_ref out bias_sink

* PAD, BOND WIRE AND LASER
cpad out 0 200f
vout_probe bond out 0
lbond cathode bond 1n
xvcsel vddh cathode vcsel
* The laser model defeats gmin stepping from its zero state, which sent every operating point to
* the transient fallback. Its photon and carrier nodes start from their running levels.
.nodeset v(xvcsel.photon)=3 v(xvcsel.carrier)=1
