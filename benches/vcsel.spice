.subckt vcsel A K

* RATE-EQUATION PARAMETERS
* Normalised to threshold carrier density N_th (5.20e18 cm-3) and photon density 1e15 cm-3.
* Gain g0 is 3.53e-16 cm2, fitted to a 0.5 mA threshold.
.param ith=0.5m                       $ threshold current, eta_i q V N_th / tau_s
.param taus=2.5n taup=2.2p
.param ntr=0.346                      $ transparency density over N_th
.param gstim=6.30                     $ tau_s g0 v_g S_ref
.param gphot=1.529                    $ Gamma g0 v_g N_th tau_ph
.param spont=4.1e-5                   $ Gamma beta N_th tau_ph / (tau_s S_ref)
.param compress=0.015                 $ eps S_ref
.param ideality=1.99                  $ 52 mV a factor e at 30 C
.param vjth=1.5                       $ junction voltage at threshold, 30 C
.param gap=1.95                       $ gives -1.5 mV/K at threshold
.param vlin=1.8                       $ the carrier law turns linear above this, to avoid overflow
.param ncut={exp(-vjth/(ideality*0.0261229))}

* ELECTRICAL BRANCH
cpad A K 80f
rs A j 60
vj j jn 0

* CARRIERS
* Recombination and carrier storage form a diode whose transit time is the carrier lifetime,
* so the carrier density follows from the junction voltage.
djunction jn K vcsel_junction
.model vcsel_junction d(is={ith*ncut} n={ideality} tt={taus} cjo=150f vj=1.2 m=0.4 eg={gap} xti=0 tnom=30)
bcarrier carrier 0 v={ncut*exp(gap/(ideality*8.617333e-5*(temper + 273.15))*((temper + 273.15)/303.15 - 1))
+ *(exp(min(v(jn,K), vlin)/(ideality*8.617333e-5*(temper + 273.15)))*(1 + max(v(jn,K) - vlin, 0)/(ideality*8.617333e-5*(temper + 273.15))) - 1)}

* STIMULATED EMISSION
* Gain acts on positive photon density only, which leaves the operating point one root.
bstim jn K i={ith*gstim*(v(carrier) - ntr)*max(v(photon), 0)/(1 + compress*max(v(photon), 0))}

* PHOTON DENSITY
* Rates scaled by 1 kOhm
rphoton photon 0 1k
cphoton photon 0 {taup/1k}
bgain 0 photon i={1m*(spont*v(carrier) + gphot*(v(carrier) - ntr)*max(v(photon), 0)/(1 + compress*max(v(photon), 0)))}
.ends vcsel
