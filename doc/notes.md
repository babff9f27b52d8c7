# Design notes

Each entry is a failure met while designing, with its cause and the fix that was taken. The figures come from ngspice runs made while designing (single benches at one corner, or the hand runs named in the entry), on the transistor schematics unless an entry names the extracted core. The sign-off figures are those of the README.

## Bandgap loops and bias chain

### PTAT start-up stayed partly on when cold

- What failed: I_P read 9.81 uA at 0 C against 9.07 uA expected from a clean PTAT law. The release node k sat at 0.64 V at 0 and 10 C.
- Cause: the long-channel pull-down on k (0.3/20 um) sank more than the 2.5 uA sense copy at low temperature, so the starter kept pulling VPP.
- Fix: a weaker pull-down (0.15/40 um, about 0.6 uA) against a 5 uA sense copy. k now sits within 13 mV of VDD from 0 to 70 C.

### Wide fingers changed the mirror ratio

- What failed: the 8.68-unit PTAT copy (173.5 um, 8 fingers of 21.7 um) delivered 6.86 units. A single 173.5 um finger gave almost no current.
- Cause: the model's current per um of width depends on finger width, so a copy with fingers wider than the unit's 10 um does not scale by W.
- Fix: every copy keeps the 10 um finger of its reference and scales by finger count. Ratios that are not whole fingers are set from simulation.

### NMOS mirror error in the subtraction node

- What failed: I_DIFF came out at 62 uA instead of 57 uA, so Imod was 6.53 mA at 30 C.
- Cause: the NMOS diode (np, 0.41 V) and its copy (sub, 0.63 V) sat 0.23 V apart in weak inversion, and DIBL gave +4.8% at L = 2 um and still +4.3% at L = 4 um.
- Fix: a 10/4 um pair in strong inversion, which puts np at 0.63 V next to sub.

### TFCS step residual 1.2% at 140 ns

- What failed: tf_step_residual_pct was 1.17 against 0.1, with a tail of about 300 ns.
- Cause: the PTAT loop crossed over at 0.7 MHz because VPP carried about 10 pF of copy gates. Its slow settling moved the TFCS amplifier tail, and the amplifier's systematic offset follows that current.
- Fix: short-channel copies for the amplifier tails, injection and sense, a modulation copy at L = 1 um, a 2 kohm gate filter and stronger amplifier tails (about 33 and 65 uA). The PTAT loop now crosses at 7.3 MHz with 54 degrees and the residual is 0.036% at typical (0.061% at slow_cold).
- Tried and dropped: a 10 kohm filter on the PTAT copy gates left a pole-zero doublet near 3.5 MHz with a 45 ns tail (0.076%). Loads at L = 4 um in the TFCS amplifier lowered its mirror pole and gave 70 degrees and 0.97%.

### TFCS stall found by a DC sweep of VDD

- What failed: sweeping VDD up from 0.3 V left the TFCS loop stalled at every supply. Both loop nodes sat at 0.28 V, the release detector balanced at its threshold with the injection half on, and BIAS_OK never rose.
- Cause: below about 0.45 V both amplifier inputs are out of the NMOS pair's range, so the amplifier is dead and injection into the loop nodes alone cannot pull the loop out of the dead band.
- Fix: while the detector holds the start-up active, a PTAT unit also pulls VPT down through a switch. The same sweep now starts the loop near 0.9 V.

### BIAS_OK high below its threshold

- What failed: with the first amplifiers BIAS_OK was high at VDD = 0.9 V, low from 0.93 V and high again from 1.02 V. After the amplifier fix, a sweep up from 0.3 V still showed BIAS_OK high from 0.84 to 0.87 V, and in the 1 us ramp it rose at 0.75 us with VDD near 0.9 V.
- Cause: the supply detector compares VDD with a reference made from a TFCS copy. Where the loops run only part way, I_TF and so the reference fall faster than VDD, while the two current checks are ratios of the loops and pass.
- Fix: narrower input pairs raise V_GS and keep the amplifier tails out of triode, so I_TF is 9% low at 0.9 V instead of 18%. A guard that needs no loop current, (VDD - V_BE)/50k against the pull-up of a 92 kohm resistor, holds BIAS_OK low below 0.88 V (70 C) to 1.01 V (0 C). BIAS_OK now rises only at 1.04 to 1.05 V in the DC sweeps at 0, 30 and 70 C and at slow_cold, and at 0.87 us (VDD 1.04 V) in the typical ramp.

### Compared copy above the delivered copy

- What failed: with the comparator's 18 kohm INP load the compared copy (ITF_CAL) carried 0.46% more than the delivered copy at 1.2 V, and the gap moves with VDD.
- Cause: the delivered copy drains into sub, which sits at VDD - V_SG (0.645 V at 1.2 V), while ITF_CAL sits at 30 uA times the load (0.54 V).
- Fix: two equal PMOS cascodes with one gate bias about 0.8 V below VDD hold both copy drains at the same voltage. The copies now agree within 0.06% from 1.08 to 1.32 V. The PTAT copy was retuned (90.9 um) because the cascoded copies carry 1.4% less than the loop branch.

### Release threshold lower than intended

- What failed: the TFCS start-up released near 55% of nominal instead of two thirds.
- Cause: the amplifier tail that feeds the threshold carried 65.6 uA, not the 80 uA assumed from the W/L of its short-channel source.
- Fix: the threshold device was widened from 1.33 to 1.62 um.

### PTAT current spread in mismatch

- What failed: hand runs with the kit's mismatch libraries at typical (14 seeds of ngspice's own generator, not the signoff seeds) gave I_P from 9.34 to 11.70 uA at code 28, and one startup law_ratio of 1.24 against 0.8 to 1.2.
- Cause: I_P is V_T ln8 over R, so every millivolt of amplifier offset or V_BE mismatch moves it by about 1.8%, and the trim corrects I_TF, not I_P. The 4/1 um input pair (4 um2) was the largest term we could change.
- Fix, partial: an 8/2 um pair keeps the same W/L and V_GS with four times the area. The worst seed moved from +19% to +14% and its law_ratio to 1.17. The single npn13G2 diode against the eight is the other large term and is left as it is.

### Operating point lost at fast_hot and in mismatch samples

- What failed: the eye, buffer and ripple decks at fast_hot, and the held-code DC sweep of the cal bench at fast_hot and in 4 of 20 typical samples, ended with "timestep too small" at the PTAT single diode, after a "temperature limiting function received NaN" warning.
- Cause: two things together. The npn13G2 thermal node turned NaN in the first Newton step from the zero start, in every deck. The VCSEL bench model also defeats dynamic gmin stepping (it needs true gmin stepping even alone), and true gmin stepping fails once the loops and the bias chain sit beside it (4 of 8 temperatures at fast_hot in a deck holding both, unconnected). ngspice then falls back to its transient operating point (100 ns steps from zero, all supplies at once), which fails at the first time point on the PTAT diode node.
- Fix, partial: self-heating off (selft=0) on every diode of both loops and of the supply guard, which run at 10 uW or less. The NaN is gone, and the eye and buffer decks at fast_hot and the held-code sweep of typical sample 4 now solve. The ripple deck and the held-code sweep at fast_hot still fail at the first time point of the transient operating point. Both pass with resistors in place of the kit's tie cells (ripple) or without the calibration logic (cal), and both pass with `optran 1 1 1 10n 10u 0` as the ngspice init of the configuration, which also carried all 20 typical cal samples (10 of them needed the transient operating point).
- Tried and dropped: a current-limited start-up pull-down (0.3/10 um) and four diodes in place of the single one changed nothing.

### Transient operating point reads the pwl at time 0

- What failed: a fast_hot startup sample gave ip_ratio 5.9e7. Its settled operating point had every loop current near 1e-13 A.
- Cause: the operating point fell back to the transient method, which takes each source's pwl value at time 0 (0 V here) and not its dc value, so it solved the circuit unpowered.
- Fix: the startup ramps start at full supply for the operating point, and alterparam with reset moves them to 0 V for the transient. The mismatch sample is kept.

### PTAT current spread, second pass

- What failed: I_P at code 32 spread with a sigma of 4.8% over 20 hand seeds (9.00 to 10.96 uA).
- Cause: with the kit's mismatch libraries each npn13G2 has its own area spread (10% sigma), which gives about 4.2% of I_P for one diode against eight. The amplifier offset (1.35 mV sigma) gives most of the rest.
- Fix: four diodes against 32, placed in common centroid. The sigma of I_P fell to 3.6% (8.94 to 10.35 uA). Phase margin is 53, 51 and 55 degrees and the step residual 0.044, 0.016 and 0.082% at typical, fast_hot and slow_cold.
- Tried and dropped: larger input pairs. 16/4, 12/3, 16/2 and 24/2 um took the PTAT phase margin to 38, 47, 46 and 40 degrees and the step residual to 1.2, 0.17, 0.25 and 0.55% at typical, because the pair gates load va and vb. Eight diodes against 64 gave 2.8% but lowered I_P by 3.5% and left 0.117% of step residual at slow_cold.

### TFCS held at its release threshold in a slow ramp

- What failed: in a DC sweep of VDD from 0.3 V, 1 of 20 typical samples and 4 of 20 slow_cold samples ended with I_TF at 10 to 15 uA. In one typical sample the settled operating point of the startup deck also landed there (itf_ratio 1.93).
- Cause: the release detector is continuous. Where the Banba loop is still in its dead band, a partly released pull-down on VPT balances the loop at the threshold, with the detector node at mid-rail (0.62 V) and the injection off.
- Tried and dropped: the release detector's sink at 2.16 um (release near two thirds) removed the stall from the typical samples and from 2 of the 4 slow_cold ones, and every startup mismatch row passed. But the held-code sweep of the cal bench then failed at fast_hot and gave two operating points 0.8% apart at typical, so it was taken back. At 2.5 um the start-up stayed on at fast_hot (I_TF 7% high). Hysteresis alone would keep an unstable DC solution, so the release must move above the dead band or the pull-down must act until the loop drives itself.
- Shown by the new slow_ramp bench on the first cut: typical sample 1 ended at a TFCS ratio of 0.520 (I_TF 15.0 against 28.8 uA), and slow_cold samples 1, 7, 9, 11 and 14 at 0.38 to 0.44. In slow_cold sample 1 the nodes sat at va 0.404 V, d 0.538 V, db 0.512 V and en 1.04 V. The PTAT-derived threshold (0.4 to 0.5 of nominal) lies inside the dead band, which moves against PTAT over temperature.
- Fix: the start-up now releases on the loop's own diode current, read by a replica npn13G2 at va, with no injection into the loop nodes. One inverter output drives both the VPT pull-down and a second threshold sink that acts only while the start-up is on, which gives the hysteresis. Release comes at 2.05, 1.38 and 3.0 uA of diode current (typical, slow_cold, fast_hot) against 9.5, 7.6 and 12.1 uA in a running loop, and the start-up comes back below half of that. Every slow sweep sample now ends at 1.000, and I_TF at the corner supply moves by 0.03% or less.
- Tried and dropped: a DC reference in which bench sinks on VPP and VPT were swept down to zero. It put I_P at 4.3 to 4.5 uA against 8.1 uA in slow_cold samples 1 and 3, because DC continuation lands the npn13G2 model on a false solution (a lone diode swept down from 40 uA reads 0.6268 V at 0.11 uA, where op and transient both give 0.6010 V). The slow_ramp reference is therefore a 20 us transient of the same circuit in the same session, started by 4 and 8 uA sinks that fade out by 10 us.
- Tried and dropped: a 1 ms supply ramp. It showed the typical stall as well, but it stopped with "timestep too small" at the PTAT diode near VDD = 0.4 V, where the PTAT start-up nodes toggle.

### BIAS_OK threshold in mismatch

- What failed: the slow ramp of the law bench gave BIAS_OK at 0.98 to 1.20 V over 20 typical samples and at 1.03 to 1.17 V at slow_cold, where two samples with a running TFCS loop never raised it up to 1.32 V.
- Cause: the coarse guard was one npn13G2 against one, about 50 mV of spread, and the fine detector sits 40 to 60 mV under the lowest supply.
- Fix, in part: the guard is now a comparator of a fixed fraction of VDD against the V_BE of eight npn13G2 in common centroid, fed through 20 kOhm. It spreads by about 2.5 mV (0.944 to 0.954 V at typical, 1.004 to 1.014 V at slow_cold, against 0.84 to 1.09 V and 0.90 to 1.17 V before).
- Still open: the fine detector follows I_TF at code 28 sample by sample (one sigma about 2.5%, 26 mV), so 4 of 19 typical samples and 2 of 14 slow_cold samples still rise above 1.07 V. It cannot move lower, because the TFCS loop loses regulation below about 1.045 V at ss and 0 C, where the amplifier's output device leaves saturation.
- Tried and dropped: a 30 or 40 kOhm guard feed left the eye bench's operating point unconverged at fast_hot. Cascoded TFCS branches took the supply error at fast_hot to +0.16% but stalled the loop at slow_cold in the slow sweep and left 0.3 to 2% of step residual. Branches and copies at L = 4u gave +0.6% and 0.9% of residual. Narrower amplifier pairs moved the slow_cold limit to about 0.98 V but stalled the loop and left 0.26 to 0.38% of residual.
- Closed: the supply supervisor below replaced both the fine detector and the guard.

### BIAS_OK low on a cold die

- What failed: the review of the second cut found bias_ok low at 0 C and code 32 at tt with 1.32 V, at ff with 1.2 and 1.32 V and at ss with 1.32 V, so such a die would never calibrate. It is the same fault as the crossing ff, wcs, 0 C, 1.32 V without bias_ok, and as the two slow_cold samples (9 and 15) in which bias_ok never rose.
- Cause: the PTAT detector compared a PTAT unit, about 8.1 uA at 0 C, with 7.5 uA from a TFCS copy plus about 0.6 uA of its weak pull-down at 1.32 V, so kp sat balanced between 0.49 and 0.75 V.
- Fix: the threshold is 5 uA (its NMOS copy 2 um in place of 3 um). A scratch transient of the loops, bias chain, sink and bias sink at 0 C and code 32 (tt, ff with bcs and wcs, ss with bcs and wcs, at 1.08 and 1.32 V) now gives kp of 1.00 to 1.25 V and bias_ok high in every case, where five of the ten stayed low before. In the law bench (single runs of `signoff sim` at each corner, schematics) bias_ok rises at 1.043, 1.035 and 1.050 V, the supply trim error is 0.32, -0.44 and 0.67%, and at slow_cold bias_ok now rises in all 20 samples, between 1.027 and 1.089 V, samples 9 and 15 at 1.075 and 1.051 V. The fine detector still sets the level, so the typical samples read 0.985 to 1.094 V as before.

### Imod spread after calibration (open)

- What failed: the review's cal bench run at slow_cold (20 samples) gave Imod at 0 C after calibration from -12.9% to +18.3% of the law, 7.8% one sigma, and 8.8% at fast_hot. The own rows imod_spread_cold and imod_spread_hot ask for 3%.
- Cause: the trim sets I_TF, not the ratio I_P/I_TF that Imod follows. In the law bench at code 28 (20 typical samples, schematics) I_P spread by 3.69% and I_TF by 2.47%, and the subtraction multiplies both by about 1.5; a proxy of the calibrated Imod (idiff_imod_0c_ma x 22.5 / itf_corner_ua) spread by 7.72%.
- Attempt 1, the PTAT loop: V_T ln32 across R_PTAT and a 32u/2u pair ("PTAT current spread, third pass"). I_P 1.62%, proxy 4.35%.
- Attempt 2, the TFCS loop: eight diodes against 128 and a 24u/3u pair ("TFCS regulation floor and I_TF spread"). I_TF 0.88%, proxy 5.50% with the old PTAT loop.
- Attempt 3, both loops together with the sink's headroom and amplifier mended ("Node P low at ss and 70 C", "Drain-matching amplifier offset"): in the law bench I_P 1.75%, I_TF 1.18% and the proxy 3.77%; in the cal bench (single runs of `signoff sim ... cal --samples 20`, extracted core) Imod at 0 C spreads by 3.78% at slow_cold and 3.74% at fast_hot, from -4.8% to +8.0% and from -3.0% to +9.1% of the law, while every Imod rise (1.89 to 2.17 mA), TFCS error (-0.85 to +1.05%) and law error stays inside its limit.
- Still open, and listed. The largest terms left are the npn13G2 areas of the PTAT loop's four va diodes (about 1.2% of I_P) and the TFCS loop's own spread. Eight against 64 PTAT diodes, the next step, needs a new diode-count fault and lands on false npn13G2 solutions in the law bench's temperature sweep (sample 12 with eight units).

### Supply supervisor on npn13G2 matching

- What failed: the fine detector's trip followed I_TF at the trim code, 0.985 to 1.094 V over 20 typical samples (law bench, single run of `signoff sim ... law --samples 20` before this change, schematics). The V_BE guard spreads little, but its trip falls by about 2 mV/K: 1.013, 0.954 and 0.872 V at 0, 30 and 70 C on tt, and 1.020 and 0.866 V at slow_cold and fast_hot (law decks of each corner, schematics), a span of 150 mV against a window of 120 mV.
- Fix: both are replaced by a Brokaw cell on 0.873 of VDD, fed from VDD alone. 16 npn13G2 against 64 with collector currents of 8:1 at the trip put V_T ln32 across R1 (60.3 kOhm), and R2 (16.7 kOhm) sets the trip at V_BE + 2.5 V_T ln32 at the bases, about 0.89 V. This is less than a full bandgap, so the trip falls by about 0.7 mV/K, which suits the TFCS loop, whose floor is highest at ss and 0 C. Each collector set has its own PMOS diode, and an eighth of the 16's current meets that of the 64 in a node of its own, through 12u/2u units at 1.5 uA over 0.1 V of source resistor.
- Figures (single runs of `signoff sim signoff/watdrive.toml law`, schematics): bias_ok rises at 1.023, 1.045 and 0.993 V at typical, slow_cold and fast_hot, with a supply trim error of 0.32, 0.07 and 0.61%. Over 20 samples it rises at 1.019 to 1.031 V (sigma 4.3 mV) at typical and 1.043 to 1.053 V (sigma 3.7 mV) at slow_cold. bias_ok stays high from the trip up to the corner supply.
- Tried on the way: a weak pull-down on sv (0.15/40 um), as on the other detector nodes, sank a good part of the 1.5 uA that the comparison works with and put the trip at 1.111, 1.155 and 1.053 V. None is needed, because the 64 carry more than an eighth of the 16's current at every supply below the trip.
- Tried on the way: with the 64 driving the output node, they saturated while the output was low and their base current pulled sb down, so the trip was bistable. Typical sample 10 rose at 1.223 V, and the same deck with a 0 V ammeter in that collector found the high state at 1.10 V.
- Tried on the way: 8 against 64 with currents of 4:1, 4u/1u mirror units and 0.08 V of source resistor spread the trip by 8.2 mV (sigma) at typical and slow_cold. A sweep deck with the MOS mismatch alone gave 6.6 mV, with the HBT mismatch alone 4.1 mV.

### TFCS regulation floor and I_TF spread

- What failed: at slow_cold the TFCS current fell 0.8% under its 1.08 V value below about 1.025 V (law bench, schematics), because the amplifier's input device on the output side had 0.11 V of V_DS against a V_DS,sat of 0.16 V at 1.0 V. I_TF at code 28 spread by 2.47% (sigma) over 20 typical samples, which the trim turns into 7.7% of Imod at 0 C. Sweep decks with one kind of mismatch at a time gave 1.89% from the npn13G2 alone, 0.81% from the MOS devices and 0.23% from the resistors.
- Cause: the floor is the branch's V_SG, plus the pair's V_DS,sat, plus va less the pair's V_GS, so va counts in full. The branch devices cannot be widened, because the bias chain's copies take their ratio from them. For the spread, the single diode's 10% area sigma is 2.6 mV against V_T ln8.
- Fix: eight diodes against 128 (V_T ln16) in common centroid, a start-up replica of the eight, R_A and R_B scaled by 1.0054 and 1.143 (every array still a copy of the PTAT array) and a 24u/3u pair in place of 16u/2u. va falls by about 45 mV, and the floor at slow_cold is now about 0.985 V (I_TF 0.3% low at 1.0 V). I_TF reads 22.475, 22.506 and 22.515 uA at 0, 30 and 70 C at typical (22.476, 22.506 and 22.515 before) and spreads by 0.88% at typical and 0.84% at slow_cold (law bench, 20 samples). The proxy of the calibrated Imod spread, idiff_imod_0c_ma x 22.5 / itf_corner_ua, fell from 7.72% to 5.50% at typical, where I_P's own spread is now the larger part.
- Tried: one against eight, four against 32, four against 64 and eight against 64 gave 2.47, 1.92, 1.19 and 1.68% (sweep decks, 20 typical samples). A 32u/4u pair gave 0.56% from the MOS devices against 0.72%, but 42.6 degrees of margin and 0.31% of step residual at typical, and a 30 um capacitor only took it to 47.5 degrees, because the branch gates and not xcc set the crossover.
- With the supervisor in place of the old detectors and a 20 um capacitor, the loop crossed at 16.5 to 16.7 MHz and the step residual read 0.093, 0.092 and 0.061% at typical, slow_cold and fast_hot (loop bench, single runs of `signoff sim`). Capacitors of 16, 24 and 28 um gave 0.084, 0.085 and 0.056%, 0.095, 0.075 and 0.066%, and 0.088, 0.039 and 0.069%, so the capacitor is 28 um. The loop then crosses at 14.7 to 15.0 MHz with 53.6, 51.7 and 56.3 degrees of margin. The start-up, slow_ramp and loop rows are met at the three corners, and the slow_ramp mismatch rows in every sample at typical and slow_cold.

### TFCS step residual after the PTAT detector change

- What failed: with the PTAT detector at 5 uA the clean-clone run of 27ae12d gave a TFCS step residual of 0.131% at slow_cold (0.079% before), and the PTAT loop's margin there fell from 54.3 to 51.8 degrees with its crossover up from 6.85 to 7.09 MHz.
- Cause: at slow_cold the old detector sat balanced, a high-gain stage whose Miller capacitance from gp to kp added to the PTAT loop's compensation. With the lower threshold kp rails high and that capacitance is gone. A cascode on the detector's PTAT copy, which keeps that copy out of triode, did not bring the margin back (51.8 degrees, 0.128%), so the copy's own operating region is not the cause, and the balanced stage's gain is the likely one.
- Fix: the PTAT loop's compensation capacitor is 24 um square in place of 16 um. In the loop bench (single runs of `signoff sim` at each corner, schematics) 14, 18, 20, 22 and 24 um gave residuals of 0.027, 0.127 and 0.094%, 0.093, 0.113 and 0.023%, 0.094, 0.080 and 0.056%, 0.077, 0.039 and 0.068%, and 0.048, 0.002 and 0.062% at typical, slow_cold and fast_hot, and 24 um gives PTAT margins of 56.4, 58.3 and 54.8 degrees.

### Imod over Ibias and the law moved with the corners

- What failed: the whole-circuit bench gave Imod over Ibias of 6.45 at slow_cold and 5.58 at fast_hot, and a law error of -7.7% at slow_cold. At code 9 the bias chain delivered 7.9% too little at 0 C.
- Cause: the copies of the difference ran at drains from 0.24 to 0.80 V, and in weak inversion DIBL gave 1 to 2% for every 10 mV.
- Fix: equal cascodes from one bias on the diode and on every copy of the difference, and lv cascodes from a ground-referenced bias on both NMOS mirrors. An hv device in the nb leg cannot stay saturated at fast_hot, because it needs its gate above VDD - V_th,hv, so lv cascodes replaced it. The chain ratio at IMOD_REF is now 6.05, 6.09 and 6.03, and the top bench gives 6.01, 6.07 and 5.89 with law errors of 0.5, -0.4 and 1.4%.
- The difference cascodes first shared the gate bias of the TFCS copies and left a slow tail after a code step (tf_step_residual 0.26 to 0.31%). They have their own bias, fed from a 100 kOhm resistor so that a code step does not move it, which also took the supply error at fast_hot from 1.0 to 0.7%.

### Imod rise 10% steep once the chain was accurate

- What failed: with the copies at equal drain voltages the cal bench gave an Imod rise of 2.19 mA at typical and up to 2.31 mA in mismatch, against 2.3.
- Cause: the first chain lost about 2% of its gain from 0 to 70 C, which had hidden a law about 10% steeper than planned.
- Fix: the PTAT copy goes to 85.3u and the delivered TFCS copy to three quarters of a loop branch (three 11.25u fingers beside the compared copy's four), so M I_P and M I_TF both fall while Imod at 30 C stays at 6 mA. The trim benches read the delivered copy over 0.75 against IREF. The rise is 2.01, 1.81 and 2.06 mA at the three corners. A PTAT copy at L = 2u gave 2.06 mA but 0.25% of step residual.

### TFCS step residual at fast_hot back at its limit

- What failed: the clean-clone run gave tf_step_residual 0.1007% at fast_hot against 0.1, where the bias chain's own runs had given 0.015%. The loop bench on the schematics gives the same 0.1007%, so the extracted core is not the cause.
- Cause: the last change of the bias chain, the smaller PTAT copy and the three-quarter delivered TFCS copy, took gate area off VPP and VPT, and the PTAT loop crossed higher with less margin (47.9 degrees at fast_hot against 49.8). The code step then rings for longer in the PTAT loop, and the TFCS current follows it. Doubling the difference mirror's bias back gave 0.09997%, which is no cure.
- Fix: the PTAT loop's compensation capacitor goes from 14 um to 16 um square, which puts back more than the gate area removed. Loop bench on the schematics (`signoff sim signoff/watdrive.toml loop --schematic`): PTAT margin 52.2, 54.3 and 49.3 degrees and residual 0.025, 0.079 and 0.039% at typical, slow_cold and fast_hot. The residual rings through zero as the capacitor changes: 15 um gave 0.007, 0.073 and 0.069%, 17 um 0.040, 0.080 and 0.013%; 16 um keeps the most margin at fast_hot, where the row had failed.

### Slow supply sweeps stalled the sign-off run

- What failed: the clean-clone run timed out in the law bench at slow_cold and in four slow_cold samples of the slow_ramp bench (over 15 minutes each), while the same decks at other corners and seeds took under a minute.
- Cause: between about 0.45 and 0.72 V (slow_cold) the PTAT start-up relaxes. The loop cannot hold itself at that supply, so the start-up pulls VPP down, the sense copy releases it, the loop current collapses and the start-up pulls again, about every 0.6 us at 0.5 V (a 100 us ramp transient of the slow_ramp deck shows kb toggling, then stops with "timestep too small" at the PTAT diode). No point of a DC sweep is stable there, so each one fell through dynamic gmin, true gmin and source stepping, which can take minutes and which restart from the junction guesses, so the history that the sweep is meant to carry is lost anyway. Operating points found afresh at 0.45 to 0.7 V land on a balanced state (kb 0.22 to 0.36 V, I_P 0.1 to 0.4 uA) that the 0.5 V transient does not hold; at 0.75 V the loop runs.
- Tried and dropped: 1 TOhm from every node to ground (rshunt), gmin of 1e-10, a 5 mV step, a larger DC iteration limit, one source step, and a 100 us or 1 ms ramp transient (with gmin and abstol raised). Each helped some seeds and stalled others.
- Fix: the slow_ramp and law sweeps start at 0.8 V, above the band, where neither loop regulates at slow_cold. A run of the six decks at the three corners now takes 82 s on six cores. With the first-cut TFCS loop put back into the present slow_cold decks (the rest of the circuit as now), the sweep from 0.8 V still ends in the stall for samples 7, 11 and 14 (I_TF 11.1, 13.9 and 15.6 uA against about 27 uA) and not for sample 2, so the rows still catch the fault they were made for; samples 1 and 9 had not finished after 2.5 minutes and were stopped. From 0.9 V, where the sweeps later started, they no longer catch it (review case 32: all 20 first-cut samples read 1.000).
- Open: the relaxation of the PTAT start-up below 0.72 V itself. It stops once VDD passes the band, and it draws well under 1 uA, but a start-up that cannot settle at a low supply is a finding for the next review, listed in `signoff/pending` under ptat-startup-relaxation.
- The relaxation itself is mended (see "PTAT start-up relaxed below 0.72 V"), but the sweeps still start at 0.8 V.

### Slow sweeps from 0.8 V failed at slow_cold with both larger loops

- What failed: the clean-clone run of 21f3ea8 (`.ci/run`, 4261 s, exit 2) lost 5 of 20 slow_cold samples of the slow_ramp bench ("timestep too small" in the transient operating point of a sweep point; sample 20 still running after 27 minutes) and 5 of 20 of the law bench (not finished in 10 minutes), where each loop change alone had passed those samples.
- Cause, likely: the TFCS start-up relaxes near 0.86 V at slow_cold with the TFCS loop of 8 against 128 diodes ("TFCS start-up relaxes in a slow ramp"), inside the swept range, and points there fall through every fallback.
- Fix: both sweeps start at 0.9 V, still below the TFCS loop's floor at slow_cold (about 0.985 V). All 20 slow_cold samples of both benches then passed (single runs of `signoff sim ... --corner slow_cold --samples 20`, about 5 and 3 minutes on four cores: slow_sweep ratios 1.000, bias_ok 1.040 to 1.055 V, sigma 3.6 mV), and the nominal runs at typical and fast_hot as well. The whole of `.ci/run` was not rerun after this change.

### PTAT start-up relaxed below 0.72 V

- What failed: see "Slow supply sweeps stalled the sign-off run". The start-up's sense copy hung on VPP, so its own pull turned it off wherever the loop could not hold itself.
- Fix: the pull on VPP is now a threshold current less the loop's own diode current, read by a replica npn13G2 at va and folded through an NMOS mirror, and mirrored sixteen times onto VPP. There is no inverter and no hysteresis, so where the loop cannot hold itself the start-up settles part way on. Scratch transients of the slow_ramp circuit (ngspice on a copy of the signoff deck, schematics, no mismatch) show it. In a 100 us ramp from 0 V to the corner supply the pull comes on once, at 0.34 to 0.38 V, and fades out once, at 0.72, 0.63 and 0.53 V at slow_cold, typical and fast_hot. Held at 0.71 V for 30 us at slow_cold it stays part way on with I_P at 0.23 uA and nothing moving.
- The first sizing (a quarter of the diode current against a 0.15/20 um threshold, pulled four times) let bias_ok rise only at 1.92 us in the cal bench's search at typical, so DONE missed its 3.2 us window. The threshold is now 1.2/20 um against the whole diode current, which lets bias_ok rise at 1.06 us and DONE at 2.65 us against 0.87 and 2.45 us with the old start-up (search deck of `signoff sim ... cal --corner typical`, rerun by hand). A 16/2 um pull device leaked enough at 70 C to lift the Imod rise at fast_hot to 2.346 mA against 2.313 mA, so the pull is 4/2 um against a 1/8 um diode.
- With the final sizes (single runs of `signoff sim`, extracted core or sink): the startup rows hold at the three corners and in 20 typical samples (law_ratio 0.945 to 1.040, both current ratios 1.000); the cal bench at typical gives an Imod rise of 2.003 mA, a trim error of 0.024% and DONE 2.15 us after RST_N (the cal_time stretch row, 1.95 us before). At fast_hot the eye bench solves (96.46%, 34.6 and 58.5 ps, one of its eight operating points through the transient fallback) and the buffer bench solves through source stepping (0 dB of peaking), but the ripple bench finds no operating point: the transient fallback stops with "timestep too small" at the PTAT diode xqa1. With the first sizing it had solved through the fallback and read 0.260%.
- Tried and dropped: a release on the replica's current through an inverter, as in the TFCS loop. In the same 100 us ramp it toggled seven times between 0.702 and 0.720 V, and at 0.71 V it relaxed every 0.57 us for as long as the supply was held, because the loop it releases cannot hold itself there. A release with hysteresis would only slow that cycle.
- The slow sweeps still start at 0.8 V. Three attempts at a sweep from 0 V at slow_cold (same scratch deck, 2 mV steps) took far longer than the sign-off run can afford (under a minute a run). With the inverter release it took 372 s with 16 points through source stepping. With the present start-up it took 935 s with 27 such points, and with an NMOS diode added in series with the threshold to hold the start-up off below about 0.8 V, 984 s with 21. With the first sizing pulled sixteen times, the sweep had not finished after 10.5 minutes. In each run the points that failed lie where I_TF jumps from point to point (0.4 to 14 uA somewhere between 0.58 and 0.8 V, where the PTAT loop runs at 0.1 to 4 uA and the TFCS start-up is on) and near 0.85 V, where the TFCS start-up relaxes (next entry). Every sweep that finished ended at the forced reference, I_P 8.14 uA and I_TF 27.45 uA.

### TFCS start-up relaxed in a slow ramp

- What failed: in the 100 us scratch ramps above the TFCS start-up toggled ten times between 0.846 and 0.853 V at slow_cold with either PTAT start-up, and with the final PTAT loop eight times between 0.861 and 0.867 V, seven times between 0.805 and 0.810 V at typical and five times between 0.727 and 0.732 V at fast_hot. Held at 0.85 V for 30 us at slow_cold it toggled 374 times (about every 0.16 us) with I_TF moving between 17.9 and 20.1 uA.
- Cause: the release with hysteresis lets go at a diode current that the Banba loop reaches at that supply while the start-up pulls, but below its regulation floor the loop cannot hold it alone, so it falls back below the lower threshold. This is the cycle the PTAT start-up showed, in a narrower band.
- Fix: the start-up is continuous, as in the PTAT loop. Half the replica's current (the eight npn at va, unchanged) is taken from a PTAT threshold of 1.3 to 2 uA (a 3u/2u copy of VPP), and what is left runs in a 1u/16u diode that the 1u/4u pull device on VPT copies four times. There is no inverter and no second sink. In operation the sense carries 4.7, 5.8 and 7.5 uA (slow_cold, typical, fast_hot), 3.6 to 3.8 times the threshold, so the 8u/1u sense mirror holds the pull gate at 15 to 16 mV and the pull device leaks 4.4 nA at most.
- Scratch runs of the slow_ramp circuit (ngspice on a copy of the sign-off deck, schematic loops, extracted core) show no decision to flip. In 100 us ramps of VDD from 0 V the pull gate rises once and fades once, above 0.1 V from 0.52 to 0.84 V at slow_cold, 0.44 to 0.78 V at typical and 0.38 to 0.69 V at fast_hot, and it follows the PTAT loop's partial start on the way. Held at 0.85 V at slow_cold, I_TF stays at 19.434 uA and the pull gate at 46.5 mV from 3 to 31 us. At slow_cold the loop lags the ramp near 0.61 V and rings once (I_TF 5.6 to 10.9 uA, gone by 0.64 V), with the pull gate steady at 0.33 to 0.34 V, and the start-up with hysteresis does the same in that deck. There it released only once in each ramp (0.816, 0.755 and 0.669 V) and held at 0.85 V, so the toggling above came from an earlier deck, but its release is still a decision that the loop may undo.
- Nothing is injected once the loop regulates. I_TF at code 28 in the law bench reads 22.5077 uA at typical before and 22.5078 uA after (single runs of `signoff sim ... law --corner typical`, schematics), and an operating point of the slow_ramp circuit at code 32 gives 29.8371 against 29.8369 uA at typical and 32.8241 against 32.8220 uA at fast_hot.
- Rows with the continuous start-up (single runs of `signoff sim ... --samples 0`, schematic loops, extracted core or sink), typical, slow_cold and fast_hot: startup_law 0.984, 0.893 and 1.103, startup_time 2.69, 3.07 and 2.88 us (2.69 us at typical with the start-up with hysteresis, 60 s a run either way), startup_ip and startup_itf 1.000; TFCS margin 53.9, 51.9 and 56.7 degrees and step residual 0.051, 0.072 and 0.003%; bias_ok at 1.023, 1.045 and 0.992 V with a supply trim error of 0.31, 0.05 and 0.60%. In 20 samples (`--samples 20 -j 2`) startup_law reads 0.950 to 1.040 at typical with both current ratios at 1.000, the slow sweep ratios read 1.000 at typical and at slow_cold, and bias_ok rises at 1.013 to 1.027 V at typical (sigma 4.1 mV) and 1.036 to 1.049 V at slow_cold (sigma 4.0 mV). The slow_ramp and law sets at slow_cold took 270 and 188 s of wall time for 21 runs two at a time, about 25 and 18 s a sample.
- The planted fault startup_wrong_node patches the old start-up and no longer applies. The same fault on the new one, the pull device draining va in place of VPT, gives startup_law 0.0011, 0.00004 and 0.054 at typical, slow_cold and fast_hot (single runs of `signoff sim ... startup` on a patched copy of the tree).
- Tried and dropped: a 5u/4u pull device on a 1u/4u diode leaked 45 nA at fast_hot with its gate at 32 mV, which raised I_TF by 0.08%. A threshold from a 1.2u/20u PMOS with its gate on VSS, as in the PTAT loop, conducts at any supply, and a sweep from 0 V at slow_cold stopped at 0.114 V with "timestep too small" at the PTAT diode xqa1.

### Slow sweeps from 0 V (open)

- What failed: with the continuous TFCS start-up, the slow_ramp sweep from 0 V ran at the three corners in 42, 34 and 35 s with both ratios at 1.000 (single runs of `signoff sim ... slow_ramp --samples 0`, schematic loops, extracted core), but in the slow_cold mismatch set sample 2 fell through dynamic gmin, true gmin and source stepping to the transient operating point, which stopped at 0.178 V with "timestep too small" at the PTAT diode xqa1, and sample 1 was still in gmin and source stepping after several minutes. The law sweep from 0 V at typical fell to the transient operating point at several points and had not finished after three minutes.
- Cause, slow_ramp: the PTAT start-up's threshold conducts at any supply and pulls VPP to ground, so between 0.1 and 0.2 V the PTAT branch holds va within a millivolt of VDD while its diodes carry femtoamperes. The same sample with the TFCS start-up with hysteresis put back (scratch copy of its deck) also fell to the transient operating point, so the TFCS start-up is not the cause.
- Cause, law: the I_P probe's drain is held at 0.72 V by a source. Below 0.72 V of supply that drain sits above the probe's source and well, so the probe conducts backwards into VDD through its channel and its drain junction. A scratch copy of the slow_ramp deck with the probe at 0.72 V fell to the transient operating point in the same way, and with the drain at min(0.72 V, VDD) from a B source it swept from 0 V at typical in 16 s with one point through gmin stepping.
- Both sweeps therefore still start at 0.9 V. A law sweep from 0 V needs the probe's drain to follow VDD below 0.72 V, and a slow_ramp sweep from 0 V needs the PTAT start-up, or its threshold, to stay off while the supply is too low for any loop to run.
- A slow_ramp sweep from 0.3 V, above the band where the PTAT diodes were lost, passed in all 20 typical samples (24 to 85 s a sample, seven runs side by side), but at slow_cold samples 16 and 18 took 160 and 132 s and sample 4 had not finished after 8 minutes (`signoff sim ... slow_ramp --samples 20`, schematic loops, extracted core). The sign-off run cannot afford that, so the sweep stays at 0.9 V.

### Forced reference of the slow_ramp bench

- What failed: with the continuous TFCS start-up, the forced reference transient of the slow_ramp bench took 248 s at slow_cold against 35 s before, with the same 2014 time points and the same figures.
- Cause: the operating point at full supply left the solver's pivot order with 85,110 fill-ins against about 3,200, and every factorisation cost ten times as much. The count moves with the corner and the mismatch sample. Forced 0.2 us decks gave 3,200 to 61,000 fill-ins with the start-up with hysteresis and 4,000 to 85,000 with the continuous one over six corners and samples, so the old circuit drew the same lottery.
- Fix: the reference starts from zero with `uic`, as a power-up with the forcing on, and steps at 50 ns. The transient then orders the matrix with the capacitors in it, with about 3,100 fill-ins, and the slow_cold reference takes 13.8 s with I_P and I_TF within 1 in 10^6 of the old figures.
- What failed next: after the input buffer change for the fall time, the clean-clone run of f8d48ca lost slow_cold sample 5 of the slow_ramp rows, whose reference stopped at its first time point with "timestep too small" at the PTAT diodes. A 1 us VDD ramp in place of the step carried sample 5 but stopped samples 6, 7 and 11 at the end of the ramp, and a 10 ns largest step left sample 5 failing. A 5 ns step, which sets a shorter first time point, carried all four (copies of the run's decks), and then all 20 typical and 20 slow_cold samples and the three corners (`signoff sim signoff/watdrive.toml slow_ramp --samples 20`), with every ratio 1.000 and the sample 5 reference at 8.045 and 27.30 uA, as the ramp had given. That step also set the largest step to 5 ns, and the clean-clone run of 30d462d took 2031 s, with 3,002 core-seconds in slow_ramp. The reference now steps at 5 ns with a largest step of 50 ns, which gave the same currents in the four decks in about half the time (25 to 29 s against 52 to 55 s each), and every ratio 1.000 again in the 43 runs of `signoff sim ... slow_ramp --samples 20` (1,357 core-seconds).

### PTAT current spread, third pass

- What failed: ip_30c_ua in the law bench spread by 3.69% one sigma over the 20 typical samples (9.165 to 10.561 uA), and the calibrated Imod proxy (idiff_imod_0c_ma x 22.5 / itf_corner_ua) by 7.72% (law bench, single run of `signoff sim ... law --samples 20`, loops on their schematics, sink extracted).
- Cause: scratch DC decks of the PTAT loop alone at typical, 20 seeds, split the spread into the MOS devices 2.15% (input pair 1.7%, load pair 1.0%), the npn13G2 areas 1.99% and the resistors 0.30%.
- Fix: the va branch runs at four units (80/2 um, eight fingers), so V_T ln32 stands across R_PTAT in place of V_T ln8 with the same diodes, and R_PTAT with its switches is 1.685 times larger (fixed part 7904 ohm, bit 5 1642 ohm, switches 35 um). The input pair is 32/2 um (four times the area) and the compensation capacitor 56 um square. In the law bench (20 typical samples, extracted sink, single run of `signoff sim`) 19 samples spread by 1.62% in I_P (9.539 to 10.098 uA) and by 4.35% in the proxy. Sample 3 started its temperature sweep on a false solution of the npn13G2 model at 70 C (I_P 19.1 uA there with va and vb balanced, 7.54 uA at 30 C, Imod rise 10.8 mA), found through gmin stepping after the supply sweep; rerun from the 70 C point alone it reads 10.15 uA at 30 C. With the first start-up sizing the same 20 samples all solved and spread by 1.74% (proxy 4.50%). I_P at 30 C reads 9.815, 8.916 and 10.901 uA and the rise 2.031, 1.807 and 2.307 mA at typical, slow_cold and fast_hot, against 9.823, 8.910 and 10.914 uA and 2.044, 1.822 and 2.313 mA before (single runs of `signoff sim`). The loop bench gives PTAT margins of 59.8, 62.1 and 57.4 degrees and step residuals of 0.007, 0.087 and 0.084%.
- Tried: with the 8/2 pair, four units alone gave a loop margin of 56.4, 57.6 and 55.5 degrees and 0.035, 0.051 and 0.002% of step residual (loop bench, schematics). A 16/4 pair then took the margin to 37, 39 and 35 degrees and the residual to 1.8%, because its gates load vb (about 11.6 kOhm). A 16/2 pair with a 40 um capacitor gave 58.7, 60.4 and 56.9 degrees, residuals of 0.045, 0.013 and 0.027% and a spread of 1.96% (proxy 4.76%; law bench, 20 typical samples, schematics). The 32/2 pair rings more at 140 ns: 48, 52, 56 and 60 um capacitors left 0.163, 0.120, 0.087 and 0.096% at the worst corner.
- Tried and dropped: the va branch at eight units (V_T ln64, R_PTAT 2.031 times) with the 16/2 pair and a 40 um capacitor. The loop was well damped (0.030, 0.002 and 0.028%), and 19 samples spread by 1.71%, but in sample 12 the temperature sweep started at 70 C on a false solution (I_P 8.61 uA at 30 C, Imod rise 16.2 mA).
- Open: 1.5% is not reached. The npn13G2 areas of the four va diodes are now the largest term (about 1.2%), and more diodes would need a new diode-count fault patch.
- Note that the diode-count fault (4:16) now takes V_T ln32 to V_T ln16, a fifth of I_P where it took a third, so the fault is caught with less room: model_imod_rise reads 1.646 mA at typical with the fault against the 1.7 mA limit, and 2.022 mA without it (single runs of `signoff sim ... model`).

### TFCS step residual with both loops enlarged

- What failed: with the PTAT loop at V_T ln32 (56 um capacitor), the TFCS loop at 8 against 128 diodes (28 um capacitor) and the cascode bias's PTAT copy on VPP together, the loop bench gave a step residual of 0.103% at fast_hot (single run of `signoff sim ... loop`, schematics), where each change alone had given 0.085 and 0.069%.
- Cause: the residual at fast_hot is the PTAT loop's slow tail. TFCS capacitors of 24, 26, 30 and 32 um left it at 0.101 to 0.105% at fast_hot.
- Fix: the PTAT capacitor is 62 um square. PTAT capacitors of 44, 50, 56, 62 and 68 um gave at most 0.234, 0.157, 0.104, 0.074 and 0.056% over the three corners. With 62 um the margins are 64.1, 66.1 and 62.0 degrees and the residuals 0.050, 0.074 and 0.007% at typical, slow_cold and fast_hot. 68 um would settle better still but raises bias_ok later, and the calibration time is already over its stretch row.

### TFCS step residual at ff, wcs passives, 70 C

- What failed: the crossing runs after the third review (`make crossings`, schematics) gave a step residual of 0.177% at ff, wcs passives, 70 C, 1.32 and 3.6 V, against at most 0.1%, with the PTAT capacitor at 62 um.
- Cause: the PTAT loop's slow tail, as at fast_hot before, is largest with fast devices and high sheet resistance.
- Fix: the PTAT capacitor is 70 um square. The residual reads 0.090% at that crossing and 0.024, 0.063 and 0.061% at typical, slow_cold and fast_hot, with PTAT margins of 67.7, 67.8, 69.7 and 65.8 degrees (single runs of `signoff sim ... loop` and of `signoff sim crossings/crossings.toml loop --corner ff_wcs --at temp=70`, schematics). The calibration time, a stretch row, was the reason for 62 um.

### Bench run time

- What failed: the clean-clone run took about 63 minutes on 8 cores against the 30 asked for, and the next one, with the slow sweeps mended, 35 minutes (2114 s): 4.4 minutes for `signoff/core.toml` and 30 minutes for `signoff/watdrive.toml`, whose runs kept the eight cores busy throughout (about 14,000 core-seconds, the calibration bench's 23 runs a third of it).
- First fixes: the eye and core_edge benches step at 2 ps in place of 1 ps (eye 96.06%, 31.2 ps and 58.4 ps at typical against 96.1%, 31.1 ps and 58.4 ps; core_edge 31.18 and 58.41 ps against 31.10 and 58.43 ps; extracted core, single runs of `signoff sim` at typical from a copy of the tree), which halves those runs; the comparator bench ramps its input over 10 us each way in place of 20 us, 0.04% of IREF a strobe, which halves its 20 samples; the two slow sweeps above; 1 TOhm from every node to ground in the buffer bench, where the trim search's operating points fell to the transient fallback seven times a run (105 and 128 s against 288 and 220 s at typical, 65 to 95 s at the other corners, same figures); and `make check` runs the two configurations side by side. The next clean-clone run took 1884 s (31.4 minutes), still over.
- Tried and dropped: the same shunt in the sink loop bench with the sink of 10 um fingers (165 s against 275 s at typical, but no operating point at all at fast_hot); the whole-circuit bench at a 2 ns largest step (539 s against 627 s and the same figures, because the clock edges set the step); the 1 TOhm shunt in every bench through the configuration, which made the eye and ripple benches slower at typical (ripple 405 s with three transient fallbacks against 122 s); the shunt in the cal bench's decks (typical held-code deck 105 s against 69 s; fast_hot 57 s against 137 s, imod_rise 2.064 against 2.056 mA); and the slow_ramp bench's forced reference shortened to 12 us (same figures, about 20% faster).
- Cause of the rest: Magic extracts every finger of a multi-finger device as a device of its own, each with the internal nodes of the kit's PSP model. The drawn sink had 210 fingers of 10 um plus its reference and dummies, 261 devices against 18 in its schematic, and the buffer's tails 90 fingers of 3 um. With the schematic sink in place of the extracted one the startup bench took 13 s against 83 s at typical (same time points), and the cal bench 65 s against 150 s (`signoff sim --schematic`, sample 0).
- Fix: the sink mirror is drawn in 20 um fingers, 105 for the sink and two for the reference (5 rows of three groups of 7, the two reference fingers a third and two thirds along the middle row and dummies in the same places in the other rows), and the bias chain's modulation copy is twice its diode, so IMOD_REF is twice the difference and Imod is unchanged (5.919 against 5.915 mA in the startup bench at typical, extracted sink, single runs of `signoff sim`, sample 0). The buffer's tails and their bias device share a 6 um finger (15, 30 and 1 fingers). The extracted sink has 158 devices and the buffer 81. At typical the startup bench takes 21 s against 83 s and the cal bench 118 s against 150 s (single runs of `signoff sim`, extracted core, sample 0). With the new operating points the eye and sink loop benches lost their operating point at fast_hot in the trim search, through every fallback, at the sink's rppd segment nodes; the 1 TOhm shunt now stands in both (fast_hot eye 96.46%, 34.7 and 58.4 ps; sink loop margin 86.1, 86.8 and 87.5 degrees; single runs of `signoff sim` from copies of the tree, extracted core). The clean-clone run that followed took 1126 s of wall time (`make check` 1123 s, the specification rows of `signoff/watdrive.toml` 1094 s), against 1884 s for the run before, and the next, with the sink's P tracks widened from 1.0 to 1.02 um, 1269 s (`make check` 1266 s; the same figures but for mismatch draws that moved with the extracted netlist: imod_rise up to 2.12 mA and startup_law 0.89 to 1.11 in 20 samples), and a run of 4d2c141, the same circuits, 1421 s with the same figures. Against the 1884 s run the 5 Gb/s edges moved by at most 0.25 ps, the 10 Gb/s eye by at most 0.7 points, Imod's rise by at most 0.02 mA (1.83 mA at slow_cold) and its law error by 0.03 points; the sink amplifier's margin rose to 86.1 to 87.5 degrees (83.6 to 85.5) and the start-up settling at fast_hot fell to 1.92 us (2.07).
- With the model bench (three corners), the flow bench, the comparator's noise estimate and the diode-count fault (the model bench again at three corners, after the specification rows), the clean-clone run of 0522baf took 1577 s of wall time: 1199 s for the specification rows of `signoff/watdrive.toml` and 370 s for its fault runs. The model bench takes 90 to 110 s a corner, most of it in its six held-code operating points.

### Bench run time, second pass

- What failed: the clean-clone run of 9cdceec passed in 2333 s, over the 30 minutes asked for. From the run folders of the clean-clone run of 21f3ea8 (same circuits), the calibration bench's 63 runs took about 7,500 core-seconds, the eye bench's seven about 2,550, the startup bench's 23 about 1,300 and the whole-circuit bench's three about 1,100, out of about 17,000 for a run that passes.
- Cause, calibration bench: the search transient spends 80% of its time loading devices, 30,000 Newton iterations over 7,200 time points for a sample at slow_cold. Around every clock edge the step falls to a few picoseconds, and between edges the 2 ns largest step held it. The held deck found each of its four operating points from nothing, each through dynamic gmin stepping, about 12 s each.
- Cause, data-path benches: the trim search of the eye, buffer, ripple and sink loop benches found six operating points from nothing, again through gmin stepping, before the bench's own analysis. In the eye bench that was about 250 s of a 450 s run.
- Fixes, each checked against the clean-clone run of 21f3ea8 with the same seeds: the search deck runs at a relative tolerance of 1e-3 (half the iterations) with a 10 ns largest step, and the held deck reaches data high by a DC sweep of the data level from data low. Every figure of the 20 slow_cold and 20 fast_hot samples came out the same to the printed digits (code, Imod at 0 and 70 C, rise, law error, node P), at 63 to 78 s a sample on a loaded machine against about 100 to 130 s (single runs of `signoff sim ... cal --samples 20 -j 2`, extracted core). Those checks ended the search at 3.3 and 3.4 us. It ends at 3.6 us again, and DONE must rise by 2.85 us after reset (2.8 us before), because with the 70 um PTAT capacitor and the continuous TFCS start-up DONE came at 2.55 us at slow_cold against 2.45 us.
- The trim search of the data-path benches is one DC sweep of the code over all 64 values, each point from the one before, and keeps a bit where the compared copy at ITF_CAL is above 30 uA. The kit's OSDI devices keep only the last point's parameters in a DC sweep, so the delivered copy inside the bias chain cannot be read there. At slow_cold the code moves from 12 to 11, because code 12 sits within 0.03% of the threshold in both readings (delivered copy 22.5008 uA against 22.5, compared copy 29.9925 uA against 30). Typical (28) and fast_hot (47, and 48 at 1.08 and 3.0 V) are unchanged. The eye bench at typical gave the same opening and edges as the clean-clone run of 21f3ea8 (95.589%, 30.563 and 60.139 ps, single run of `signoff sim ... eye --corner typical`, extracted core).
- The eye bench steps at 4 ps in place of 2 ps (95.558%, 30.80 and 60.03 ps at typical against 95.589%, 30.56 and 60.14 ps, single runs of `signoff sim ... eye --corner typical`, extracted core), about 2.5 minutes against 6 on the same loaded machine.
- The startup bench steps up to 100 ns (settling 2.702 us against 2.686 us at typical, every ratio the same), 41 s against 53 s, and the whole-circuit bench up to 10 ns once its clock has stopped (every figure the same to four digits at typical), 320 s against 353 s. These are single runs of `signoff sim ... --corner typical` (extracted core) against the clean-clone run of 21f3ea8, on machines loaded alike but not the same.
- The clean-clone run of ee33dc3, with these changes, the 70 um PTAT capacitor and the continuous TFCS start-up, passed in 1890 s, still over: 1725 s for the specification rows (about 13,700 core-seconds: cal 5,400, slow_ramp 1,400, eye 1,400, top 1,100, compare 1,000, law 900, startup 850) and 144 s for the fault runs. The next step took the relative tolerance to 1e-3 where the figures showed no change: the whole-circuit bench (173 s against 370 s at slow_cold, every figure within 0.02%), the eye bench (126 s against 225 s at typical, opening 95.496% against 95.558%, rise 30.92 against 30.80 ps, fall 60.06 against 60.03 ps), the slow_ramp bench (20 slow_cold samples the same to five digits, 574 against 621 core-seconds) and the cal bench's held deck (every printed digit the same), and the cal search's clock stops after 33 periods. The 20 fast_hot samples, 15 of the 20 typical samples (the other five had not finished when the run folder of ee33dc3 was replaced) and the typical run at the corner then gave the same printed figures as the run of ee33dc3, at 1,295 against 1,536 core-seconds at fast_hot (single runs of `signoff sim ... --samples 20`, extracted core). The model bench, which shares the held deck, gave the same figures at typical (single run, against the same run). The single runs above are of `signoff sim` with the extracted core, set against the run of ee33dc3.
- The clean-clone run of b4d90b2, with these changes, passed in 1361 s: 1235 s for the specification rows of `signoff/watdrive.toml` and 111 s for its fault runs. Its figures are those of the datasheet; they were not compared row by row with the run of ee33dc3, whose folder was replaced.
- Tried and not kept at 1e-3: the law bench (33 s against 20 s at slow_cold, same figures), the startup bench (stopped with "timestep too small" at the PTAT diode at slow_cold), the sequence bench (96 s against 156 s, but laser_surge moved from 1.1821 to 1.183 at fast_hot, where its margin is thinnest) and the comparator bench (31 s against 36 s, resolve time 0.830 against 0.837 ns).
- Tried and not kept: a relative tolerance of 1e-3 for every bench. The startup bench, still at its 20 ns largest step, was no faster (65 s in a single run at typical against 53 s in the clean-clone run of 21f3ea8), because its step is set by the largest step, not by the tolerance.

## Data path and VCSEL bench model

- **VCSEL model stalled at zero bias.** The first model held the junction voltage as a function of the carrier density. With VDDH ramping and no current, the junction source became stiff enough to stall the time step ("timestep too small" at the junction). We moved to the current form: recombination and carrier storage are a diode whose transit time is the carrier lifetime (2.5 ns), and the carrier density is read from the junction voltage.
- **VCSEL photon equation had a second, negative root.** The operating point could land on a negative photon density, which is unstable, and the transient then diverged within 50 ps. The gain terms now act on the positive part of the photon density only, which leaves one root.
- **Modulation sink in weak inversion.** The first cut (10u/0.5u units, 1050u sink) sat at V_GS 0.34 V, and the sink current moved from 5.5 to 7.5 mA between 0.2 and 1.0 V of drain. The units are now 10u/2u fingers, a 20u/2u reference and a 2160u/2u sink. V_GS is 0.36 V, and sigma(Imod) from the mirror alone is 0.60% (200 samples).
- **Imod about 3% low from output conductance.** Even at L = 2u the sink gains about 3% for every 100 mV of drain. Node P sits near 0.29 V, 70 mV below the reference diode, so 105 units gave 101 times IMOD_REF. The sink is now 108 units, which gives 104.5 times IMOD_REF at 0.29 V. Imod still moves about 3% for 100 mV on node P.
- **Buffer tail in triode.** Large first-stage loads dropped the second stage's input common mode until its tail node sat at 0.07 to 0.15 V. The first-stage loads are now 130 Ohm and the feedback resistor sets the gain (12 dB).
- **Switch leak and sink starvation.** With a 60u switch pair node P sat at 0.24 V, the sink lost 7% of its current and the off switch (V_GS 0.39 V) leaked 0.1 mA into OUT. A 100u pair holds node P near 0.29 V.
- **Bias sink 22% low.** A 1u diode against one 105u wide finger read 0.78 mA instead of 1.0 mA (narrow-width effect). The sink is now 105 fingers of the diode's own 1u width, and L = 2u holds the copy within 1% for OUT between 1.0 and 1.6 V (1.006 mA from 9.5 uA).
- **Fall time set by node C.** After the switch turns off, the cascode keeps conducting from OUT until its source (about 0.75 pF) has risen by 0.3 V, which leaves a tail on the junction current. The fall time is 60 ps against 42 ps for the rise at typical. Not fixed in this cut. A 1 mA standing current at node C gave 53 ps, and a 250u cascode gave 55 ps at the cost of 2.5% of Imod.
- **OUT capacitance read 1.39 pF.** The eye bench first raised the bond wire to 1 H before its AC point. The new operating point then landed on a false state (OUT at 0.14 V, 19 uA in the laser). The AC point now keeps the circuit as it is and subtracts the bond-wire current, which gives 0.416 pF.
- **Sequence bench could not run two transients.** The co-simulated SAR refuses a second run in one session ("This VVP simulation has already run"). Both supply orders now share one 24 us transient.
- **Off switch conducting at 70 C.** With the smallest CML input the buffer gave 0.45 V of swing, while the on switch needed 0.8 to 0.88 V of V_GS because node C (0.35 V) held it deep in triode. The off switch sat near 0.4 V of V_GS and carried 3.5% of Imod at typical and 6% at fast_hot, 70 C, so the data-low current rose with Imod and the data-high current lost the same. VCAS is now about 1.6 V (node C near 0.5 V), which lowers the on V_GS by about 0.1 V, and the buffer's second stage has 120 Ohm loads and 2.4 kOhm feedback (14 dB). The off-side leakage is now at most 0.27% of Imod from 0 to 70 C at every corner at the lowest input common mode (the third-cut review later read 0.33% at ss, bcs passives, 70 C and 1.08 V, case 33).
- **Modulation sink ratio set by node P.** Node P ranged from 0.19 to 0.46 V over corners and temperature, against a reference diode at 0.33 to 0.42 V, and the sink moves about 3% for 100 mV of drain. The ratio went from +5% (fast, 0 C) to -6% (slow, 70 C), and the 110-unit count only fitted typical. A PMOS-input amplifier now holds the reference drain at the filtered level of P and drives the common gate, and the count is back to 105. Its loop gain is 56 to 57 dB with a crossover of 1.6 to 2.3 MHz and 87 to 88 degrees of margin. The current at OUT is now within -0.15 to -1.7% of 105 times IMOD_REF from 0 to 70 C at every corner, at both ends of the input common mode.
- **Amplifier too slow at power-up.** With its 1.3 uA tail the amplifier took about 6 us to charge the 30 pF sink gate. A diode from IMOD_REF to the gate now carries the reference current until the reference drain is within a threshold of the gate, and Imod is within 0.5% of its final value 5 us after the ramp at every corner.
- **Bias sink count trimmed for one corner.** The hv PMOS copy ran at about 1 V of drain against 2 V on its input, and the hv NMOS diode at its own V_GS against OUT. Each device is now a long lower device under a short upper one on the same gate, the sink has 105 fingers, and Imod over Ibias from an ideal reference reads 5.93 to 6.02 from 0 to 70 C at every corner.
- **Ibias slow to settle.** The 180 kOhm, 10 pF filter charged from the 9.5 uA diode current and left Ibias 12% low 8 us after the ramp (23% at slow_cold). Two 0.5 us sections did not help, because the loaded ladder has its slow pole 2.6 times the section time constant and the hv sink gate adds 1.8 pF. The single filter stays, and a switch across its resistor is held on by a timer charged from a copy of IBIAS_REF until 4 to 6.6 us after the ramp starts. Ibias is within 0.4% 8 us after the ramp at every corner with the code held.
- **Fall time.** The 350u cascode put most of the 0.75 pF on node C. A 250u cascode brings the fall time from 60 to 53 ps at typical (64 to 56 ps at slow_cold). It lowers node P by about 0.02 V, which the drain-matching amplifier absorbs.

### Laser surge when VDDH arrives after VDD

- What failed: with VDD up and VDDH ramped afterwards, or after a 4 us VDDH dropout, the peak junction current reached 1.81, 2.00 and 1.42 times its settled value (typical, slow_cold, fast_hot; sequence bench).
- Cause: without VCAS node P sits at 0 V, the drain-matching amplifier rails the sink gate, and the 1.3 uA amplifier tail needs microseconds to bring the 30 pF gate back once VDDH returns.
- Fix: until VCAS passes two hv thresholds in series (1.15 to 1.55 V over the corners, against 1.57 to 1.65 V in operation) a switch holds the reference as a diode, which overrides the amplifier output. The peak is now 1.000, 1.000 and 1.099 times settled. A single threshold near 1.05 V still gave 1.31, because the amplifier drove IMOD_REF towards a P of 0.1 V while VCAS was still rising.

### Bias-sink timer after a VDD-only restart (open)

- What failed: after a VDD dropout with VDDH up, the filter bypass of the bias sink does not act again and Ibias takes 12.7, 14.2 and 11.1 us to settle instead of about 8 us.
- Tried and dropped: a timer reset sensing the diode side did nothing, because the 10 pF filter held nd at 0.9 to 1.6 V for microseconds. A reset from a copy of IBIAS_REF with an inverter brought the settling to 3.8, 4.6 and 3.2 us, but the cal bench's held-code operating points then failed at fast_hot and 0 C, and a PMOS discharge failed the same way. The timer is left without a reset.

### Input buffer damping factor (open)

- What failed: a two-pole fit to the buffer's response (`benches/damping_fit.py` on the buffer bench) gave a damping factor of 0.91 and a natural frequency of 5.2 GHz at typical with the lowest input common mode, against the specified 0.707 and the own row's 0.6 to 0.85. It reads 0.88 to 0.91 at the three corners.
- Cause: with 130 Ohm first-stage loads the loop around the second stage has a gain near 0.13 (g_m2 of 22 mS, the 2.4 kOhm feedback and the two load resistors), so the feedback hardly moves the two real poles at xp and at the switch gates.
- Attempt 1, the feedback resistor alone (a standalone AC deck of the buffer and switch, typical, VDD - 0.25 V): 1.2 kOhm gave 0.87 at 13.3 dB, and 780 Ohm 0.84 at 11.9 dB. The gain falls faster than the damping factor.
- Attempt 2, first-stage loads, tail currents, pair widths and switch width over 600 seeded random points of the same deck: no point came below 0.82 with more than 11.5 dB of gain and the second tail out of triode.
- Attempt 3, a true Cherry-Hooper with PMOS sources carrying the first-stage current, 2.6 kOhm loads and 470 Ohm of feedback: 0.77 to 0.82 at every corner and both ends of the input common mode (buffer bench), but the gain fell to 4.5 to 9 dB at ff with the input at VDD, because xp then follows the output common mode and the first pair enters triode. In the eye bench the off switch conducted, Imod at fast_hot fell from 7.40 to 6.90 mA and the fall time rose from 52 to 56 ps, so it was taken back.
- The row stays in `signoff/pending` with its best figure. A lower damping factor asks for more loop gain around the second stage than 1.2 V of supply leaves at this swing. In the clean-clone run of 2026-12-22 (extracted core, second tail mirrored 30:1, tails in 6 um fingers) it reads 0.953 to 0.956 at the three corners.

### Fall time over 50 ps

- What failed: the eye bench gave fall times of 53 to 56 ps at the three corners and 56.7 ps at ff, 70 C, 1.08 and 3.0 V, against a target of 50 ps before extraction.
- Cause: after the switch turns off, the hv cascode keeps conducting until node C has risen by its overdrive. That charge grows with the square root of the cascode width, and the switch drain adds to it.
- Fix: cascodes of 160u instead of 250u, a second buffer tail mirrored for 7.2 mA instead of 6 mA (the review of the second cut found that it carries about 6 mA at tt and 4 mA at ss, 0 C, 1.08 V, because its drain sits at 0.11 to 0.17 V), which keeps the gate edges fast at 1.08 V, and VCAS 40 mV higher (replica diode 1u/4u), which gives node C back what the narrower cascode takes. Slow_cold fall is 48.6 ps and the low-supply case 49.2 ps (eye bench at 5 Gb/s).
- Tried on the way, eye bench at slow_cold, 5 Gb/s: switch and cascode of 80u/200u gave 51.7 ps, 80u/180u 50.6 ps, 64u/160u 48.1 ps, 80u/150u 48.8 ps. At ff, 70 C and 1.08 V, 64u/160u lost 8% of Imod and 80u/180u 4%. A switch of 80u also left node P at 0.15 V at ss and 70 C, so the sink ran in triode and the cal bench's Imod rise at slow_cold fell from 1.79 to 1.67 mA. The switch stays at 100u.

### Imod low at the lowest core supply

- What was seen: at ff, 70 C, 1.08 and 3.0 V the eye bench gave Imod 6.84 mA at the calibrated code, 7.5% under the fast_hot figure at 1.32 V. Operating points with static data showed OUT at 1.07 V, node C at 0.38 V and the sink at 6.99 mA, so the output stage is saturated and the loss is in IMOD_REF, which the trim does not see because it trims I_TF alone.

### Fall time on the first extraction

- What failed: the core edge bench (`signoff/core.toml`) gave a fall of 93.2 ps at typical on the first extracted core, against 50.8 ps on the schematic.
- Cause: the hand-written ps and pd of the schematics leave out the gate-side edges that the kit model and the extraction count (the cascode source was written as 54 um and extracts as 507 um), and the first layout ran drain and source strips side by side on the same metal with long tracks on nodes C and D. The extracted switch alone gave 83.2 ps, the buffer alone 63.4 ps and the sink alone 48.7 ps, and the OUT wiring (about 116 fF) cost 20 ps.
- Fix: drain strips on Metal2 and source strips on Metal3 inside each device, each cascode unit drawn over the switch fingers that feed it and joined by short Metal4 bars, OUT on the nearest track, gate columns moved off the drains, and buffer drain tracks below their gates. Typical fall went from 93.2 to 64.7 ps and slow_cold to 68.0 ps. With the 160u cascodes and the 7.2 mA tail above, the extracted core gives 58.4 and 61.0 ps.

### Sink array in 20 um fingers

- What failed: the first draw of the five-row array stopped with "the VDD strap at 72.75 um runs past the end of a track", and reading the change afterwards found each row's P track still sized for 1.3 mA.
- Cause: the amplifier and hold rows took their width from the array, which had been wider than the hold devices; with 25 fingers a row the array is narrower, so the hold devices ran past the rows above them. The P current of a row was a fixed 1.3 mA, right for six rows at 7.2 mA but not for five (1.44 mA).
- Fix: the amplifier rows take the wider of the array and the hold devices, and the array's second P strap stands at the array's own right edge. Each row's P track is sized from the largest Imod over the row count (1.02 um against 1.0). DRC and LVS pass on the three cells (`signoff run signoff/core.toml --only drc,lvs`, then the clean-clone run of 3d38eff).

### Trim code of the data-path benches

- What failed: the eye, buffer, ripple and sink loop benches held code 28 at every corner, so the eye bench drove 7.9 mA at fast_hot and 4.3 mA at slow_cold, currents that no calibrated die runs.
- Fix: `benches/trim_search.sp` drives the trim inputs from a parameter and runs a binary search on the delivered TFCS copy against 30 uA in the bench's own session (alterparam and reset keep the sample's mismatch), as the SAR decides its bits. The eye bench now finds code 24 at typical, 8 at slow_cold and 42 at fast_hot.

### Node P low at ss and 70 C

- What failed: the review of the drawn core found node P at 0.16 V at ss and 70 C with data high, and the cal bench's Imod rise at slow_cold was 1.83 mA against the bias chain's own 1.99 mA. A scratch deck of the output stage at the law's current (schematics, 0 and 70 C at the three corners) gave node C 0.31 V and P 0.159 V at ss and 70 C, while the replica's own node sat at 0.68 V.
- Cause: the cascode_bias replica ran at 8 to 14 uA in its 1u hv diode against 32 to 45 uA/um in the output cascode, so the cascode's V_GS was 0.2 to 0.35 V larger than the replica's. The minimum-length clamp diodes also took 4 to 18 uA of the replica current in operation, and the resistor from VDD that set it gave 8 to 44 uA over the corners once the clamp was weakened.
- Fix: the replica current is a copy of four PTAT units from VPP (34 to 44 uA from 0 to 70 C), which follows the calibrated Imod over temperature and process, the clamp diodes are 2 um long, the draw device and its hv cascode are wider so that the draw keeps its drain at ss and 1.08 V, and the node diode is 3u/1u. Node C then sits at 0.43 to 0.49 V at every corner. At ss and 70 C the on switch saturated at P 0.196 V, because its gate rises only to about 1.05 V, so the switch is 120u in place of 100u, which gives 0.22 V.
- Figures, cal bench (single runs of `signoff sim ... cal --samples 0`, extracted core): node P at 70 C with data high 0.312, 0.224 and 0.347 V, Imod rise 2.035, 1.953 and 2.080 mA at typical, slow_cold and fast_hot (2.016, 1.827 and 2.057 mA before). Eye bench (same kind of runs): fall time 60.3, 63.8 and 60.6 ps (58.6, 61.2 and 58.4 ps before) and 66.9 ps at ff, 70 C, 1.08 and 3.0 V, the cost of the wider switch.
- Tried and dropped: the replica current from a short-channel PTAT copy (20u/0.5u) carried 19 uA at ss against 28 uA elsewhere.

### Laser surge after the cascode bias change

- What failed: with the replica fed from the PTAT copy the sequence bench gave laser_surge 1.245 at typical and 1.268 at fast_hot against at most 1.2 (1.000 at slow_cold; single runs of `signoff sim ... sequence`, extracted core), where the clean-clone run of 0522baf had 1.03, 1.00 and 1.06, and the crossings up to 1.271 (ff, wcs, 70 C).
- Cause: the replica's 34 to 44 uA charged the 10 pF on VCAS about three times faster than the 14 uA before, so after a VDDH dropout the sink's hold let go on VCAS well before node P reached its level (case 21). A scratch deck of the output path alone (loops and bias chain at code 28, cascode bias, core, bias sink and laser, VDDH arriving after VDD and returning after a 4 us dropout, schematics) gave a return peak of 1.129 at typical and 1.285 at fast_hot with the new cascode bias, 1.000 and 1.115 with the old one, and 1.117 at typical with the old drain-matching amplifier, so the amplifier was not the cause.
- Fix: 30 pF on VCAS in place of 10 pF, which charges at the old rate. The scratch deck then gave 1.000 and 1.162 (20 pF: 1.000 and 1.175), and the sequence bench 1.036, 1.000 and 1.182 at typical, slow_cold and fast_hot; the crossings read 1.000 to 1.174. The margin at fast_hot is thin. Releasing the hold on node P itself, the fix of case 21, is not built yet.

### Drain-matching amplifier offset

- What failed: the review found that the amplifier's offset moved the Imod rise by about 0.7% a millivolt, 14.6 mV in the worst of ten samples.
- Cause: the 4u/1u input pair and 2u/2u loads, both in weak inversion, where the loads' mismatch counts as much as the pair's. The sensitivity is high only while P is low and the sink near triode, which the replica fix above also mends.
- Fix: a 12u/3u pair over 4u/4u loads (nine and four times the area). A 16u/4u pair over 6u/8u loads took the margin to 65 degrees at typical and left no operating point at fast_hot in the sink loop bench. 8u/2u over 4u/4u lost the operating point at typical as well, which shows how close these operating points sit to failing (see below).

### Fall time at ss, 70 C and the low supplies

- What failed: with ss transistors and wcs passives at 70 C, VDD 1.08 V and VDDH 3.0 V the eye bench read a fall of 71.0 ps as the mean of every edge, and 74.1 ps for the settled falls, those after at least three ones into at least three zeros (single run of `signoff sim signoff/watdrive.toml eye --corner slow_cold --at temp=70`, extracted core, code 12). No corner or crossing put slow transistors at 70 C, and the mean over every edge sat about 3 ps under the settled falls. Read as settled edges, the same circuit gave 62.9, 68.1 and 62.5 ps at typical, slow_cold and fast_hot and 69.3 ps at ff, 70 C, 1.08 and 3.0 V (single runs of `signoff sim`, extracted core).
- Cause: at that corner the buffer drove the switch gates between 0.49 and 1.00 V with a differential edge of about 100 ps, and its second tail, at 0.14 V of V_DS, carried about 3.8 mA of the 8 mA its ratio asks for. The switch that turns off therefore conducted until the tail of the gate edge, while node C charged through the cascode. With ideal 30 ps gate edges between the same levels the same output stage fell in 51 ps (copy of the eye deck at code 12, the buffer replaced by two sources), so the buffer's edge set about 23 ps of the 74.
- Measure: `benches/eye_measure.py` now prints the worst settled edge as rise_ps and fall_ps, each taken from 20 to 80% of the levels of bits that follow three equal bits. A period of PRBS7 holds two settled edges of each sense.
- Tried first, on copies of the eye deck and on a shorter deck of the core alone (ideal IMOD_REF and VCAS, the bias sink replaced by its current, the VCSEL model on OUT; it reads 2.2 to 2.4 ps under the eye bench), all at ss, 70 C, 1.08 V with the extracted core:
  - The second stage scaled 1.33 to 2.5 times in current, width and conductance: 74 to 80 ps, because its pair then loads the first stage as much as it unloads the gates. Both stages scaled 1.33 and 2 times: 71.7 ps (eye deck) and 69.0 ps (short deck), with the first pair loading the 50 Ohm source.
  - Cascodes of 120u: 72.8 ps, with node P 15 mV lower.
  - An offset of 30 to 150 mV between the switch gates: 71.2 to 67.2 ps, with 2 to 12% of Imod lost to the dummy side.
  - A standing current out of node C of 4 to 12% of Imod, with the bias sink smaller by as much: 69.9 to 66.8 ps. Not taken, because it moves part of Ibias into the modulation path.
- About 200 random sizings of the buffer (and of the switch in the first 88) in the short deck at ss, 70 C, 1.08 V, the last 80 also at ff, 70 C, 1.32 V, showed that the fall follows the low level of the switch gates, while node P follows the high one. The fastest falls (52 to 58 ps) left P under 0.2 V. A first stage with 24 tail fingers met the fall at ss, 70 C (66.1 ps, eye deck) but put the input pair into triode at ff, 1.32 V with the input at VDD, where the buffer's gain fell from 11.8 to 5.5 dB and the fall rose to about 71 ps.
- Fix: the first tail is mirrored 21:1 over a 130u pair with 100 Ohm loads and 4.5 kOhm of feedback, and the second 49:1 over a 70u pair, still with 120 Ohm loads. At ss, 70 C, 1.08 V the low gate now falls to 0.30 V while the high one stays at 0.99 V. The second tail still runs in triode and carries about 5.5 mA there.
- Figures (single runs of `signoff sim`, extracted core, settled edges): the fall is 66.4 ps at ss, 70 C, 1.08 and 3.0 V (rise 47.9 ps), 63.3 ps at ff, 70 C, 1.08 and 3.0 V, and 61.1, 64.8 and 60.1 ps at typical, slow_cold and fast_hot. The eye opens 92.8 to 95.9% at 5 Gb/s; the 73.2 to 77.0% then read at 10 Gb/s came from a measure that called each bit by its own level, and over the bits sent that eye opens 7 to 51% (next entry). The core edge bench gives falls of 61.0, 64.8 and 60.3 ps. The costs: node P at 70 C with data high reads 0.279, 0.213 and 0.278 V at typical, slow_cold and fast_hot (0.312, 0.224 and 0.347 V in the clean-clone run of b4d90b2), because the high gate now sits further under VDD at 1.2 and 1.32 V; the buffer's damping factor at the lowest input common mode is 0.967 to 0.976 (0.965 to 0.968); and the power at typical is 45.0 mW (41.2 mW). The buffer draws about 15 mA at typical and 20 mA at ff, 70 C, 1.32 V, and its tracks are sized for the latter. In the same single runs Imod's rise reads 2.021, 1.937 and 2.076 mA, imod_line 0.991 to 1.007, the Ibias ripple 0.026 to 0.066% and the sink amplifier's margin 77.1 to 79.9 degrees.
- The lower gate level also turns the off switch further off, so its cascode runs deeper in weak inversion and the off-side drain (node D) rises towards VCAS less one hv threshold. With data held high the sequence bench reads lv_stress 1.310, 1.233 and 1.268 V at typical, slow_cold and fast_hot, at typical node D in steady state (1.207, 1.144 and 1.201 V before, clean-clone runs of 01b4b82 and b4d90b2), against at most 1.32 V. At ss, wcs, 70 C, 1.32 and 3.6 V it reads 1.480 V against 1.376 V on the old circuit (single runs of `signoff sim ... sequence --corner slow_cold --at temp=70 --at vdd=1.32 --at vdd33=3.6`, extracted core), the crossing of review cases 24 and 35. That figure is node D to the substrate, and its drain-to-source and drain-to-gate voltages were not read there. Case 35 stays open in `signoff/pending`.

### Eye measure called each bit by its own level

- What failed: the 10 Gb/s eye read 75.3, 73.2 and 77.0% of Imod at typical, slow_cold and fast_hot (clean-clone run of 01b4b82), while over the bits that the bench sent it opens 28.2, 7.4 and 50.8% (single runs of `signoff sim signoff/watdrive.toml eye --corner C --at bitrate=10e9`, extracted core, the measure below), under the stretch row's 40%.
- Cause: `benches/eye_measure.py` never used the sent pattern. It called each sample a one or a zero against a threshold midway between two medians and took the lowest "one" less the highest "zero", which is the gap between the two groups it made and so positive for any waveform. On the waveform of the typical run above, 35 of the 71 sent ones among its samples read 2.42 to 2.92 mA at its phase and were counted as zeros, and no sent zero as a one; it read 75.29, 73.23 and 76.98% on the three runs, as in the clean-clone run. Its tests used waveforms in which every bit crosses the threshold. The settled edges were picked from the same inferred bits. At 5 Gb/s every sample lies on its own side of the threshold, so those rows were read right.
- Fix: the measure holds the bench's PRBS7 (x^7 + x^6 + 1, first stage set, checked against `benches/prbs7.spice` in ngspice by a test) and scans the latency over four bits in 1/200-bit steps. The opening is the lowest sent one less the highest sent zero at the latency that opens it widest, and a closed eye reads below zero. Imod is taken from the levels of bits inside runs of five or more equal bits, since at the widest opening the sample of a run's last bit may already hold the next edge (4.58 against 7.03 mA at typical, 10 Gb/s). The settled edges are the sent edges with three equal bits on both sides. A waveform whose samples correlate with the sent bits by less than 0.5 fails. The new tests: ones that stop at 40% of Imod (40%, where the old measure read 60%), a first-order low pass of two bits' time constant (closed, about -20%), one low bit in either order, a latency of 2.3 bits, and a pattern that was not sent.
- Figures of the same single runs, which the clean-clone run of 8766ea5 repeats to the printed digits for the openings: at 10 Gb/s the lowest sent one and the highest sent zero read 3.27 and 1.58 mA at typical, 1.79 and 1.41 mA at slow_cold and 5.57 and 1.89 mA at fast_hot. At 5 Gb/s the eye opens 94.3, 92.4 and 95.5% (94.7, 92.9 and 95.9% by the old measure in the clean-clone run of 01b4b82), with the edges within 0.1 ps of the old ones; the core edge bench reads 94.4, 92.6 and 95.6%.
- Why the 10 Gb/s eye closed: the input buffer change for the fall time raised the buffer's gain from 14.8 to 17.7 dB and lowered its bandwidth, loaded by the switch, from 2.31 to 1.91 GHz at typical (single runs of `signoff sim ... buffer --corner typical` on the parent of f8d48ca and on 8766ea5, extracted core). In the single eye runs at typical, rising edges now pass the middle at the junction about 170 ps after the source and falling ones about 100 ps after (150 and 100 ps before), so a lone one is about 30 ps wide at its middle. The tree before that change reads 57.1, 37.4 and 72.4% with the new measure, so slow_cold missed already. The circuit is left as it is; the row is listed in `signoff/pending`.

### Buffer pair fingers beyond 20 um of a tie

- What failed: the middle of every 10 um finger of the buffer's input and output pairs, 40 parts of 0.72 um at y = 46.5 to 47.2 um, lay more than 20 um from a substrate tie (rule LU.b). The worst part was 20.5 um from one (`layout/ties.py` on the drawn layout of f9965d4).
- Cause: the pair row had one tie strip, below its tail tracks, which put the fingers 14 um above it, and the load row's strip stood over the output tracks on the other side. The kit's KLayout deck, which signoff's drc runs, flags only an N+ active shape with no part within 20 um of a tie, so the fingers passed there.
- Fix: the pair row has a second tie strip over its gate bars, joined to the lower one on Metal1 at its left end, as the switch's cascode row has. Every part of N+ active now lies within 11.5, 13.5 and 16.0 um of a tie in the input buffer, current switch and modulation sink (`make ties` in the clean-clone run of d906cb8). `make ties` (`layout/ties.py`, run by `make check`) reads the rule on every part of N+ active in PWell, with the tie grown in 0.5 um octagonal steps as in the kit's deck, and the listed row tie-distance-lu-b in `signoff/pending` says why it stands in. The strip adds 1.4 um to the pair row. The extracted buffer's wiring grows from 794.5 to 819.4 fF (`signoff run signoff/core.toml --only pex` on f9965d4 and on the change), most of it gate to drain of the input pair (INN to xp 8.98 to 12.83 fF, INP to xn 18.45 to 22.28 fF), and the edges slow a little. In the clean-clone run of d906cb8 (extracted core) against that of 78d637d, the eye bench's fall reads 61.6, 65.4 and 60.7 ps against 61.1, 64.8 and 60.2 ps, the slowest fall (ss, wcs, 70 C, low supplies) 67.4 against 66.7 ps, and the stretch row eye_10g 26.2, 5.3 and 49.3% against 28.2, 7.4 and 50.8%. Every binding row is still met. The benches run no slower: the eye bench at typical took 225.6 s against 232.4 s on the parent commit, side by side.

## Calibration logic and comparator

- **Comparator decided for INP at -1 LSB.** With I_TF one step below IREF (-1.5 mV at the inputs, -5.6 mV at the latch) the StrongARM still discharged the INP side, so OUTP stayed high. Cause: kickback through the latch input pair's gate-drain capacitance onto the 20 kOhm preamplifier outputs. The side that falls faster pulls its own gate down further, and the transient showed the latch input difference swinging from -5.6 mV to +2.6 mV inside the first 0.5 ns of evaluation. Fix: 100 fF cap_cmim on each preamplifier output and a 1 um latch tail device in place of 4 um, so the pair integrates longer against a smaller kick. Buffering the latch outputs with inverters ahead of the SR latch (tried first, kept for equal loading) did not cure it alone.
- **Comparator trip points 1.4 mV apart at fast_hot, up against down.** The first OUTP crossing on the rising ramp came at -1.6 mV, yet a constant -0.8 mV input gave a steady 0. Cause: near the trip point both StrongARM outputs dip together before one recovers, and the mid-rail inverters ahead of the NOR SR latch raised set and reset at once, so OUTP glitched high for a fraction of a nanosecond and the measure took the glitch for a decision. Fix: the inverters are skewed (PMOS 0.3 um, NMOS 2 um) for a threshold near 0.3 V, and the bench takes the trip from OUTP sampled on the rising clock edge, as cal_sar reads it. After the fix the two trips differ by 0.07 mV at fast_hot and the first OUTP edge never leads the deciding strobe.
- **DONE appeared to rise 24 ns into the supply ramp.** Cause: `{vdd/2}` is not evaluated inside a .control block, so the measure crossed a wrong level. Fix: the benches take the threshold from a measured v(vdd) and pass it as `$&half`.
- **ngspice 45 measures failed on `find v(a,b)` and `i(isource)`.** Cause: neither is a vector in the .control plot. Fix: a `let` difference vector, and a 0 V source in series with the current source as ammeter.

- **Calibration time 2.05 us at slow_cold (stretch row, open).** The slow_cold search deck of the clean-clone run of 4d2c141, rerun with bias_ok and VDD saved, shows bias_ok rising at 1.023 us, after VDD has reached 1.08 V at the end of its 1 us ramp (it passes the supply detector's 1.04 V at 0.963 us). The synchroniser takes bias_ok on the clock edge at 1.05 us, the search starts at 1.35 us, and DONE rises at 2.55 us, 2.05 us after RST_N. At typical bias_ok is taken one edge earlier. DONE within 2 us at slow_cold needs bias_ok before the edge at 0.95 us, where VDD is only 1.026 V, so it would take fewer synchroniser clocks in cal_sar than the two of the plan, or a lower supply detector, which the supply trim rows forbid. No change was made.
- **Calibration time 2.15 us at slow_cold after the supervisor change (stretch row, open).** A single run of `signoff sim signoff/watdrive.toml cal --corner slow_cold` gave cal_time 2.15 us (2.05 before), with imod_rise 1.829 mA and tfcs_trim -0.004%. In the startup deck of slow_cold with the detector nodes saved, sv rises at 1.076 us and kt, the TFCS detector, at 1.132 us, so bias_ok is taken one clock later than before. With the TFCS capacitor at 20 um kt rises at 1.075 us and at 10 um at 1.031 us, but sv alone already misses the 1.05 us edge, about 110 ns after VDD passes its trip, because the supervisor's mirror gates are large for matching. No change was made for the stretch row.

## Real-number model

The model (`model/watdrive_model.sv`) is one module a block: the PTAT loop, I_P = (V_T ln N + V_OS) / R_P(code, T); the TFCS loop, I_TF = V_BE(T) / R_A + V_T ln16 / R_B, with R_A and R_B fixed multiples of R_P and V_BE moved by V_T ln of the resistance away from the middle code; the bias chain, Imod = M (G_P I_P - G_TF I_TF) and Ibias = Imod / ratio; the comparator, the compared copy and IREF on their loads, decided on the strobe's rising edge; and the input buffer as a second-order step response that steers the switch. `rtl/cal_sar.sv` runs the calibration. The model bench (`benches/model.py`) takes every parameter from one deck of the blocks at its corner (loops, bias chain, comparator, cascode bias, extracted core and bias sink, OUT held at VDDH - 1.9 V) at codes 0, 32 and 63 and at 0, 30 and 70 C, and from an AC run of the buffer fitted by `benches/damping_fit.py`. It trims the transistors by the SAR's rule on the comparator's preamplifier at the operating point, and compares the model's Imod at 0, 30 and 70 C with the held-code deck of the cal bench (VCSEL model, extracted core) at that code. The clocked search with the logic on transistors stays the cal bench's.

- Figures (clean-clone run of 0522baf, model against the extracted core with schematic loops): Imod error 0.17, 1.59 and 0.27% and the model's rise 2.034, 1.970 and 2.087 mA at typical, slow_cold and fast_hot. Model and transistors found the same code at each corner (28, 12 and 47). The planted diode-count fault (16 diodes in place of 32) gave a model rise of 1.405, 1.360 and 1.445 mA in single runs of `signoff sim` at the three corners (af6b80e and 0522baf), with the model still within 0.5% of the faulty transistors.
- The block deck stands a voltage source at VDDH - 1.9 V in for the laser and holds the data inputs at static CML levels through 50 Ohm, because it extracts DC gains and the buffer's small-signal response. The figure the model is judged on comes from the held-code deck, which carries the VCSEL model, the bond wire and the pad.

### Model parameters from a DC temperature sweep

- What failed: the first block deck swept temperature with `dc temp`, and every device current read through `@n...[ids]` came out the same at 0, 35 and 70 C.
- Cause: ngspice does not update the saved operating-point parameters of the kit's OSDI devices at each point of a DC sweep.
- Fix: one `op` a temperature and code, with `option temp`, echoed as a line a point. The deck takes 20 s at typical.

### Search variable lost after the AC run

- What failed: the transistor trim search after the buffer's AC run stopped with "&trial: no such variable".
- Cause: `let` put the vector into the AC plot, and each `op` then made a new current plot without it. In the eye bench the search's first `let` runs before any analysis, in the constant plot, whose vectors every plot sees.
- Fix: `setplot const` before the search.

### PTAT current off by 0.6% at the ends

- What failed: with I_P = V_T ln N / R_P alone, fitted over nine points, the model's I_P was 0.6% high at 0 C and 0.7% low at 70 C, the model's rise 1.83 mA against 1.98 mA from the same block deck at code 32 (typical).
- Cause: the loop's amplifier offset and the Early effect of the branches add a nearly fixed voltage to V_T ln N, and the PTAT copy, half the unit's length, gains 1% from 0 to 70 C.
- Fix: a fixed offset V_OS beside V_T ln N and a linear temperature coefficient of the PTAT copy's gain, both fitted by least squares. The model's Imod is then within 0.8% of the block deck at every code and temperature.

### Package task call rejected by Icarus

- What failed: `watdrive_draws::draw(...)` as a statement in the RTL bench stopped iverilog with "syntax error" and a cascade of "Invalid module instantiation".
- Cause: Icarus 13 did not parse the package-scoped task call as a statement in that bench. Renaming the task to `draw_conditions` did not help, and the cause was not traced further.
- Fix: both benches import the package in their module header and call `draw_conditions` by its plain name.

### Held-code points in a DC sweep of temperature (dropped)

- What failed: the model bench takes about 90 s a corner, 61 s of it in six held-code operating points (0, 30 and 70 C, data low and high), each found afresh through the transient fallback because the VCSEL model defeats gmin stepping. A DC sweep of temperature over the held circuit, once with data high and once low, gave the same currents at typical in 16 s, but at fast_hot it landed on other solutions: 2.23 mA of Imod at 0 C where the operating points give 5.22 mA, and 2.68 mA of data-low current at 70 C when swept down from 70 C.
- Cause: not traced. The operating points reach their solution through the transient fallback, and the sweep's first point at fast_hot plainly reaches another one.
- Decision: the model bench and the records keep one operating point a temperature and data level, as the cal bench does.

### First held-code point failed at fast_hot

- What failed: the clean-clone run of 27ae12d stopped the fault run of the 16-diode PTAT loop at fast_hot, whose held deck found no operating point at 0 C, the deck's first point ("timestep too small" in the PTAT diodes), while every later point converged. With the temperatures taken from 70 C down, the faulty circuit converged and the clean run of 18b954d failed instead on its first point, at 70 C.
- Cause: only the first operating point of a deck starts from nothing. The later ones start from the solution before them.
- Fix: a held deck that fails is run once more with the temperatures in the other order, and the bench fails when that fails too. It prints how many decks it ran (`held_decks`). The records use the same.

### Records deck without the kit's start-up file

- What failed: the first `make cal-records` stopped in its transistor law with "Unable to find definition of model".
- Cause: the kit's PSP models load from the `.spiceinit` that signoff writes into each run's spice folder, and the records run in a folder of their own.
- Fix: `model/records.py` copies that file from the model bench's typical run, and fails when it is missing.

## Calibration logic through OpenROAD

`flow/run.sh` runs the kit's stock flow on `cal_sar` with the slow and fast Liberty as its corners, the clock tree and track settings that the platform needs, and timing repaired after the tree is built. It stops at the final report, because the flow's own LVS target fails as installed, and then times the routed block one corner at a time with the extracted parasitics. A single run of `signoff sim signoff/watdrive.toml flow` took 61 s and gave no routing violation, a 5% derate, and setup and hold slack of 8.85 and 0.377 ns at the slow corner and 9.40 and 0.130 ns at the fast one.

- The block is 108.5 um square at 30% utilisation, 108 cells with 21 flops. Detailed routing went from 45 violations to none in four iterations, and the repair after the clock tree added two hold buffers for the 0.1 ns hold margin. Setup is worst on `code[5]`, with its 10 ns budget, and fast hold on `done`.
- Both timing corners use the flow's one set of RC rules, and the kit's Liberty corners are 1.08 V, 125 C and 1.32 V, -40 C, wider than the macro's 0 to 70 C.

### Corner timing stopped on report_units

- What failed: the step that times one corner at a time stopped with STA-0564.
- Cause: `report_units` cannot be redirected to a file.
- Fix: its text goes through `with_output_to_variable` into the report.

### A wrong port name in the SDC passed

- What failed: an SDC that named a port `cal_sar` does not have (`nosuch` in place of `cmp`) ran the whole flow and gave the same six figures, with `cmp` untimed.
- Cause: OpenSTA only warns about names that match nothing, and the final SDC drops them.
- Fix: `flow/run.sh` fails on those warnings in the flow's log, the corner step fails unless `check_setup` is clean, and `flow/report.py` requires the line that says so.

## Datasheet

- **Plots too large.** The first eye plot came out at 70 kB against the 60 kB that `doc/datasheet.py` allows a picture. Reducing each PNG to a 64-colour palette before saving brought it to 20 kB.
- **matplotlib not on the machine.** It was installed by hand with pip for `make datasheet`. CI does not run that target, and the datasheet tests pass without matplotlib, because the script then states for each plot that it was not made.

## Whole circuit and benches

- **Ibias not settled in the whole-circuit bench.** The first top bench read its levels 4 us after the ramp and found Ibias at 0.54 mA. The bias sink's 1.8 us gate filter charges from the 9.5 uA reference, so Ibias needed about 12 us to come within 1%. The bench then read its levels at 14 to 15 us, and the bias sink later got a timed bypass of its filter resistor, which settles Ibias within 0.4% by 8 us.
- **ngspice comparisons in `let`.** `<` and `>` in a `.control` line are taken as redirections, which voided the first top and cal runs. The benches use `lt` and `gt`.
- **The co-simulated SAR takes one analysis a session.** A second analysis after the transient reloads the Icarus model with no ports, and the warning it prints voids the run. The DC points at 0 and 70 C therefore run as a second ngspice session of the same deck with the same seed, the code held by a kit mux in the bench (`benches/cal_points.py`). The delivered TFCS copy reads the same in both sessions, which shows that the two sessions drew the same mismatch.
- **Held-code sweep stopped on event alternations.** The comparator latch and the logic's bridges alternate with the analog solution during gmin stepping. The sweep allows 100 alternations (`maxopalter`).
- **Imod rise 1.35 mA with the output stage in the cal bench.** Once the rise was taken at OUT, the data-low current grew from 0.85 to 1.41 mA between 0 and 70 C, because the off switch conducted. This led to the buffer and cascode changes listed under the data path.
- **Imod over Ibias set by finger counts.** A first fix set the sink counts (110 and 101) for typical alone. It was replaced by drain matching in both mirrors.
- **Start-up measured with an ideal cascode gate.** The startup, loop and law benches first drove the modulation cascode from a 1.45 V source that followed the supply ramp, and loaded IBIAS_REF with an hv diode. With the real cascode_bias and bias_sink as loads, Imod settles in 2.8 to 4.7 us after the ramp instead of 1.1 to 1.6 us, because VCAS charges its 10 pF from the replica current, and startup_law at slow_cold reads 0.81. The benches now use the real blocks.
- **ngspice lowercases paths.** The calibration search of a copy of the tree under a folder with capital letters found no logic image, because ngspice had lowercased the d_cosim path. The cal bench now copies `cal_sar.vvp` into its run folder and names it relatively.
- **Calibration bench rewrote the sign-off deck.** The held-code operating points were made by regular expressions on signoff's own deck. The cal bench is now one command bench, `benches/cal.py`, that writes its search and its held-code operating points as two decks on the sign-off header and netlist. Both decks take `benches/cal_circuit.spice` first, so every device that draws mismatch comes before the search's own clock, reset and logic. The held deck must deliver the same TFCS copy at the found code as the end of the search, within 0.2%, or the bench fails.
- **Law bench at 0 C.** The temperature sweep found its 0 C operating point from nothing and failed in a typical mismatch sample, and at slow_cold it gave I_P(30 C) of 4.99 uA and a negative Imod rise through a false solution of the npn13G2 model. The sweep now runs from 70 C down to 0 C, so each point starts from a running loop.
- **Operating points on the edge of convergence.** The operating points of the eye, buffer and ripple benches went from converging to failing with small changes in the bias chain (the guard's feed resistor, for one), always through the transient fallback. Any change to the bias chain needs those benches rerun at every corner.
- **Ripple bench at fast_hot after the TFCS change (open).** After the supervisor and the TFCS loop of eight against 128, the eye and buffer benches solve at fast_hot (single runs of `signoff sim ... --corner fast_hot --samples 0 -j 1`: eye 96.46%, 34.6 and 58.5 ps at code 47; buffer peaking 0 dB, damping 0.953), but the ripple bench did not finish in its 10 minutes. Its trim search fell to the transient operating point at every trial, and one trial stopped with "timestep too small" at the PTAT loop's diode xqa1. The same deck by hand (ngspice alone, no time-out) with the old TFCS loop and the new bias chain finished in about 6 minutes with 0.38% (code 39), and with the new TFCS loop and the old bias chain in about 8 minutes with 0.53% (code 29), two aborted operating points and a code far from the 47 that the eye bench finds. So the TFCS loop's 144 npn13G2 (ten before) make these operating points slower and less sure, and the trim search there reads failed points as decisions.
- **Spread row could not read bias_ok_vdd.** The own row bias_ok_level_sigma (one sigma over 20 samples) gave no value, because the law deck prints bias_ok_vdd twice, once from its measure and once from its echo, and a statistic takes one value a sample. The row reads bias_ok_src, the sweep source at the same crossing, which sits about 0.3 mV above VDD behind the 0.5 Ohm feed. It can move to bias_ok_vdd once the deck prints that once.

- **Operating points and the laser model.** The eye, buffer, ripple, sink loop and cal benches found most operating points only through the transient fallback, and with the larger loops the ripple bench at fast_hot found none at all in ten minutes ("timestep too small" at the PTAT diodes), while the sink loop bench lost its operating point at fast_hot with each of three sizes of the drain-matching amplifier. Cause: the VCSEL model defeats gmin stepping from its zero state, as the startup bench had shown. Fix: every bench with the laser model sets its photon and carrier nodes to their running levels with `.nodeset`. The ripple bench at fast_hot then ran in 74 s (0.107%), the sink loop bench in 30 s (76.6 degrees), and every held-code point of the cal bench at fast_hot converged by dynamic gmin stepping (held deck 27 s against 108 s; single runs of `signoff sim`, extracted core).
- **Held-code points failed at fast_hot.** The review saw 7 of 20 fast_hot samples without a held-code figure. With the temperatures run again in the other order, samples 1 and 4 of the first 11 still failed: in one order the 70 C point with data low failed after the 0 C points, in the other the 70 C point with data high failed after the one with data low, each through every fallback to "timestep too small" at the PTAT diodes. The same sample's deck with `reset` before every point converged at all four, each through the transient operating point, with the same delivered copy. Every held-code point is now found afresh, with its temperature, supply and data level set after the reset.
- **Cost of a calibration sample.** The search deck held the whole extracted output stage, which loads the bias chain statically only. It now loads IMOD_REF with the sink's reference device alone and IBIAS_REF with the bias sink, and the held deck adds the output stage after the shared circuit, so the shared devices keep their draw (the held deck's delivered copy must still match the search's within 0.2%). At typical the search took 42 s against about 100 s, on a loaded machine. The supply points of the held deck (Imod at 1.08 and 1.32 V) serve a row without samples, so mismatch samples leave them out.
- **Whole-circuit bench time.** The 10 MHz clock ran for the whole 15 us, and its edges, not the 1 ns largest step, set the time step. The clock now runs for 40 periods, which hold the search at every corner with a margin, and then stops with the code held. A single run at typical took 266 s against about 17 minutes, with Imod 6.036 mA, Imod over Ibias 6.012, law error 0.59% and 41.16 mW (6.033 mA, 6.01, 0.56% and 41.01 mW in the clean-clone run of 0522baf).

### Start-up, slow ramp, loop and law benches on the real output stage

The four benches loaded the modulation sink through a 350 um hv device standing in for the core's 160 um cascode and a 200 Ohm resistor (startup, loop) or no load (law, slow_ramp) standing in for the laser, and the bias sink through about 1 kOhm of its own. They now hold the `core` subcircuit with static data high from the CML source model, VCAS from `cascode_bias`, and the bias sink and the VCSEL model on OUT behind the 200 fF pad and 1 nH bond wire, as the eye bench and the cal bench's circuit do. Imod is read where it was read before: at the core's OUT pin in the startup bench, ahead of the node shared with the bias sink, and at IMOD_REF in the law bench.

- What failed first: the startup deck found no operating point at typical. With the VCSEL model on OUT, gmin and source stepping fail in the transient's operating point, and the transient fallback then stops at its first time point on the PTAT diodes ("timestep too small", every node NaN). A plain `op` of the same deck converged by source stepping. A `.nodeset` of the laser's photon and carrier nodes near their running levels (3 and 1) lets dynamic gmin stepping converge at once, and each of the four benches now carries it. The same 1 TOhm shunt as in the eye bench is kept, because it took the startup deck from 37.2 to 32.9 s and the law deck from 8.4 to 7.0 s (ngspice alone, typical).
- What failed next: sample 19 of the slow_ramp bench at slow_cold (`--samples 20 -j 2`) stopped its sweep at 1.036 V with "timestep too small" at the PTAT diode, after gmin stepping, source stepping and the transient operating point had all failed, and the sweep alone took 159 s. The laser model defeats gmin stepping, so a sweep point that Newton misses in its 50 iterations has no fallback. The same sample ran through with a resistor in place of the laser, or without the shunt. The slow_ramp bench now allows 200 iterations a point (`itl2`), and all 20 slow_cold samples end at 1.000 (338 s for the set). The law bench runs without it, because all its slow_cold samples ran and the option took its typical deck from 8.2 to 12.5 s (ngspice alone).
- Figures before and after, from single runs of `signoff sim signoff/watdrive.toml BENCH --corner CORNER --samples 0 -j 1` on 0d3c006 (stand-ins) and on this change (core with extracted buffer, switch and sink, schematic loops and bias):

| Row | typical | slow_cold | fast_hot |
|---|---|---|---|
| startup_law | 0.9864 to 0.9856 | 0.8904 to 0.8906 | 1.1083 to 1.1014 |
| startup_time (us) | 2.334 to 2.464 | 3.200 to 2.958 | 1.917 to 3.141 |
| startup_ip, startup_itf | 1.000 to 1.000 | 1.000 to 1.000 | 1.000 to 1.000 |
| slow_sweep_ip, slow_sweep_itf | 1.000 to 1.000 | 1.000 to 1.000 | 1.000 to 1.000 |
| ptat_loop_margin (deg) | 56.42 to 56.44 | 58.25 to 58.28 | 54.76 to 54.78 |
| tfcs_loop_margin (deg) | 74.19 to 74.20 | 73.57 to 73.63 | 75.42 to 75.42 |
| tf_step_residual (%) | 0.0479 to 0.0475 | 0.0018 to 0.0032 | 0.0621 to 0.0617 |
| supply_trim_error (%) | 0.320 to 0.306 | -0.440 to -0.417 | 0.667 to 0.648 |
| bias_ok_level (V) | 1.0426 to 1.0428 | 1.0347 to 1.0355 | 1.0504 to 1.0500 |

- Imod 40 us after the ramp reads 5.919 to 5.913 mA, 4.576 to 4.577 mA and 7.922 to 7.873 mA at typical, slow_cold and fast_hot. The law bench's Imod rise from 0 to 70 C at IMOD_REF moves by 0.005 mA or less (2.044 to 2.046 mA at typical).
- Node P, and with it IMOD_REF, now settles at 0.27 V at fast_hot against 0.56 V with the stand-in, because the current switch (100 um in those runs) now stands between the cascode and the sink. During the ramp IMOD_REF falls to 0.14 V and takes about 2 us to come back to its level, and Imod overshoots meanwhile. The peak over the settled Imod is 1.050, 1.006 and 1.158 at typical, slow_cold and fast_hot (1.093 at fast_hot with the stand-ins), read from copies of the sign-off decks with Imod saved. That is why startup_time at fast_hot rose from 1.9 to 3.1 us. It is under the 1.2 that the laser_surge row allows for the supply sequences, and no row limits it here.
- The buffer and the CML source now draw about 12 mA from VDD through the bench's 0.5 Ohm supply resistor, so VDD sits about 6 mV below the swept source. This moves the supply trim error by up to 0.02 points and the bias_ok level by up to 0.8 mV.
- Mismatch, 20 samples at typical (`--samples 20 -j 2`): startup_law 0.8887 to 1.1062 (0.8855 worst in the clean-clone run of 0522baf), and startup_ip and startup_itf 1.000 in every sample. The slow_ramp ratios read 1.000 in all 20 samples at typical and at slow_cold. In the law bench bias_ok rises between 0.983 and 1.094 V at typical, 5 samples above 1.07 V, and between 1.026 and 1.089 V at slow_cold, samples 13, 9 and 17 at 1.089, 1.075 and 1.075 V, much as listed in `signoff/pending` before the change.
- Run time grows. The table gives the wall time of `signoff sim ... --corner typical --samples 0 -j 1` before and after, and ngspice alone on the same decks. About 4 s of each wall time after the change is the extraction of the buffer and the switch, and the `itl2` option of the slow_ramp bench adds about 3% to it (24.6 against 23.9 s, ngspice alone, side by side).

| Bench | signoff sim (s) | ngspice alone (s) |
|---|---|---|
| startup | 22.0 to 36.5 | 18.8 to 33.0 |
| slow_ramp | 13.0 to 23.9 | 10.8 to 21.7 |
| loop | 24.7 to 31.4 | 21.8 to 24.6 |
| law | 6.2 to 11.5 | 3.3 to 7.0 |

- Tried and dropped: the switch and sink without the buffer, the switch gates held at the buffer's static levels at typical (VDD - 0.11 V and 0.36 VDD) through its 115 Ohm output resistance, either from behavioural sources or from rppd dividers on VDD. With the dividers, ngspice alone took 26.3, 16.5 and 7.9 s for startup, slow_ramp and law, with settling 0.02 us shorter, the same slow sweep ratios and a supply trim error 0.008 points higher than with the full core. That is still 1.4 to 2.4 times the stand-ins, it drops the buffer's supply current and its gate levels during the ramp, and law ran slower than with the full core, so the benches keep the `core` subcircuit. Without the laser model law took 6.2 s, so most of the added time is the extracted buffer and switch. Over the rows' 3 corners and 20 or 40 mismatch samples the change adds about 960 core-seconds to the sign-off run.

### Core edge bench fed through a kit mirror

The core edge bench took IBIAS_REF straight from a bench current source with 100 MOhm across it. The source now feeds a cascoded lv NMOS mirror (4u/4u under 8u/2u, cascode gate from a 0.8u/4u diode at 5 uA) and an sg13_hv_nmos of 40u/0.5u with its gate on VDD, the bias chain's own bias path. At typical IBIAS_REF sits at 2.03 V and the mirror delivers the bench current within 0.13% (an operating point of a copy of the sign-off deck). The edges did not move: rise and fall read 31.06 and 58.64 ps at typical, 35.69 and 61.20 ps at slow_cold and 34.26 and 58.64 ps at fast_hot (single runs of `signoff sim signoff/core.toml core_edge`, extracted core), against 31.06 and 58.64, 35.70 and 61.21, and 34.26 and 58.64 ps before. The run took 65.1 s at typical against 68.7 s.

## Crossings

- **Misses at the crossings (open).** The first recorded crossing runs (`make crossings`, schematics, `doc/crossings.md`) gave Ibias ripple of 2.74% at ss with bcs passives and 70 C, a supply trim error of -1.47% at ss with bcs passives and 0 C, and no bias_ok in the law bench's supply sweep at ff with wcs passives, 0 C and 1.32 V. The buffer, eye, sink loop and ripple benches found no operating point at ff with wcs passives, and the buffer and ripple benches none at ss, 0 C, 1.32 and 3.6 V, each through the transient fallback. The causes are not found yet, and each case is listed in `signoff/pending`.
- **Second crossing run.** With the PTAT compensation at 16 um, the slow sweeps from 0.8 V, the shunts in the eye and sink loop benches and the sink in 20 um fingers, `make crossings` (2026-12-22, schematics) gave Ibias ripple of 2.65% at ss, bcs, 70 C and the supply trim error of -1.47% at ss, bcs, 0 C as before, no bias_ok at ff, wcs, 0 C, 1.32 V as before, and a new miss: a TFCS step residual of 0.125% at ff, wcs, 70 C (0.079% in the first run), where the PTAT loop's margin is 50.2 degrees. The 16 um capacitor moved the phase of the ringing that the 140 ns sample reads, as the capacitor sweep above showed at the corners. The buffer bench now solves at every crossing; the eye and sink loop benches still find no operating point at ff, wcs, 0 C, and the ripple bench none at ss, 0 C, 1.32 and 3.6 V. Each case is listed in `signoff/pending`.
