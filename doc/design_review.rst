Design review
=============

The plan was broken by hand calculation against the requirements before any circuit was drawn.
Each line gives the failing case, its severity, the fix, and the run or test that covers it.
A second reading of the plan added the cases R1 to R4. A review of the first cut, with the circuit as it landed and its sign-off run, added the cases 12 to 18 at the end of the table. A review of the five changes made after that one (the TFCS start-up on a replica diode, the sink's hold until VCAS, the cascoded copies and the supply guard of the bias chain, the 160 um cascodes with the second buffer tail, and the sink in 20 um fingers) added the cases 19 to 25. It had the requirements, the plan, the earlier findings and the changed circuits, and showed each case by hand calculation or by scratch ngspice decks of its own with the kit's corner models, in which IMOD_REF came from a current source and the laser was a diode with 60 Ohm and 1 nH. It found no fault in the TFCS start-up or the 20 um sink. A review of the drawn core, the model and the flow, with the specification, the plan, the earlier cases and the project's own table, added the cases 26 to 31; it read every circuit, the RTL and the main benches, and ran scratch decks and a 20-sample calibration run at slow_cold through `signoff sim`. Cases 28 to 30 (power-on reset, FAULT output, `make` on a fresh clone) are not answered yet and are not in this table. A review of the changes made for cases 26, 27 and 31 (the cascode bias fed from a PTAT copy, the 120 um switch, the larger drain-matching amplifier, the continuous PTAT start-up at V_T ln32, the TFCS loop of eight against 128 diodes, the supply supervisor, the laser-model nodesets and the two decks of the cal bench) added the cases 32 to 37. It read the changed circuits and benches, and showed each case with scratch ngspice decks of its own on the kit's corner models and the project's schematics with the VCSEL model, or with copies of the sign-off decks. Every figure in those cases is from schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An hv cascode sized for 0.15 V of headroom at 7.2 mA is 1.5 to 2 mm wide. OUT then holds about 1 pF, and the 20-80% time adds up to about 81 ps.
     - High
     - The cascode is sized for speed (V_ov near 0.35 V, about 350 um). OUT is budgeted at 0.45 pF and the stack is rebalanced (node C 0.30 V, node P 0.20 V, VCAS near 1.45 V).
     - Rows rise_time and fall_time, and out_cap_ff printed by the eye bench.
   * - 2
     - An hv NMOS diode at the bias sink's density sits near 1.08 V at ss and 0 C, so a PMOS copy on VDD has no drain voltage left and Ibias collapses.
     - High
     - IBIAS_REF is sunk from an hv PMOS mirror on VDDH, which feeds the hv NMOS diode.
     - Rows bias_ratio and main_law at slow_cold (top bench).
   * - 3
     - A 0.8 V input common mode leaves the buffer tail about 0.07 V at slow_cold, so the tail current falls about 20% and the damping moves.
     - Medium
     - The input common mode is VDD - 0.25 V to VDD, as a CML source with 50 Ohm pull-ups gives.
     - Buffer bench at the lowest common mode (row buffer_peaking, cm_drop 0.25 V).
   * - 4
     - Below the diode knee both Banba loop nodes sit at I R_A, and the error voltage stays under one sigma of OTA offset up to about 45% of the current. The loop can stall near half current.
     - High
     - The TFCS loop is started from the running PTAT loop, with its OTA tail from a PTAT copy and PTAT current injected until its branch passes two thirds of nominal.
     - Rows startup_law and startup_time, own rows startup_ip and startup_itf.
   * - 5
     - If RST_N rises before I_TF is within 10% of final, the MSB is cleared and I_TF ends about 11% high at fast_hot.
     - High
     - The SAR starts only after a synchronised bias_ok.
     - Top bench (RST_N released during the supply ramp) and the RTL bench case with bias_ok late.
   * - 6
     - A 5 MHz TFCS loop with 45 degrees of margin leaves 2 to 23% of a 16-code step at a strobe 100 ns after the change.
     - High
     - The strobe moves to the falling edge of the second clock (150 ns), and the loop is held to 0.1% of a 16-code step at 140 ns.
     - Own row tf_step_residual (loop bench).
   * - 7
     - The truncating SAR ends 0 to +1 step high, and small compared and delivered copies differ by about 2% at three sigma. The budget recomputes to 3.35 to 3.8% against 3%.
     - High
     - The ITF_CAL load is half a step larger than the IREF load, the two copies are at least 90 um2 a device at the same drain voltage, and the error is taken on the modulation-path copy.
     - Rows tfcs_trim and tfcs_trim_mismatch, and the model's calibration records (doc/records.md).
   * - 8
     - The latch kicks about 3 fC into each input. The ITF_CAL node dips about 50 mV and the IREF pin about 6 mV, a systematic error far beyond the offset budget.
     - High
     - A resistively loaded preamplifier of gain about 4 sits before the latch, and both inputs see equal impedance. The cal bench carries the pin capacitance.
     - Row tfcs_trim.
   * - 9
     - With VDDH up and VDD at 0 the cascode bias floats up and the cascodes lift node C to about 2.8 V across thin oxide.
     - High
     - VCAS collapses whenever VDD is absent (replica current drawn by a VDD-domain NMOS, VDD-gated pull-down, 1.6 V clamp).
     - Sequence bench, own row lv_stress.
   * - 10
     - A whole-circuit transient at a 1 ps step for 8 us takes about two hours a corner.
     - Medium
     - The top bench runs at a 1 ns step and reads levels and mean power. Edges and eye belong to the eye bench, and the calibration and its DC points share one ngspice session.
     - CI wall time, recorded in the README.
   * - 11
     - A trim range of 0.85 to 1.15 centred in resistance leaves only 3.5% beyond the bcs resistor corner, less than the OTA offset at three sigma.
     - Medium
     - The trim runs 0.85 + 0.34 c/63 with a 0.54% step, about 7% to spare at both ends.
     - Row tfcs_trim at the corners, and the model's calibration records (`make cal-records`, doc/records.md), which calibrate 1000 draws of resistor spread from bcs to wcs and of loop and comparator offsets at 0, 30 and 70 C with cal_sar. No transistor mismatch sweep has been run at fast_hot.
   * - R1
     - The cal bench held no modulation sink, so imod_rise read 105 times IMOD_REF and could not see a mismatch between the sink and its diode (12 mV gives 16%) or compression of the sink.
     - High
     - The cal bench now carries the core, cascode_bias, bias_sink and the VCSEL with static data, and imod_rise is the current that reaches OUT with data high less that with data low, at 0 and 70 C with the code held.
     - Rows imod_rise and imod_rise_mismatch.
   * - R2
     - A TFCS loop stuck just above its start-up release still gives a law_ratio inside 0.8 to 1.2, because the calibration never starts and the code stays at 32.
     - High
     - The startup bench prints I_P and I_TF, each over its settled operating point, and the top bench gives no figure when DONE never rises.
     - Own rows startup_ip and startup_itf (0.97 to 1.03, every corner and 20 mismatch samples), and the top bench.
   * - R3
     - With a slow VDD ramp and RST_N high, bias_ok could rise near 1.0 V while the loops are still short of their final current, and the SAR would hold a code trimmed at the wrong supply.
     - Medium
     - bias_ok includes a supply detector that holds it low below about 1.04 V, and a guard that needs no loop current holds it low below about 0.9 V.
     - Own rows supply_trim_error (I_TF where bias_ok rises against I_TF at the corner supply, within 0.8%) and bias_ok_level, at every corner and in 20 mismatch samples, from a slow DC sweep of VDD in the law bench.
   * - R4
     - The eye bench fed VCAS from an ideal source, while the cascodes kick about 0.1 pC into VCAS at each edge.
     - Medium
     - The eye bench holds cascode_bias with its 10 pF of decoupling, and prints the data-dependent movement of VCAS.
     - Rows eye_5g, rise_time and fall_time, and vcas_pp_mv printed by the eye bench.
   * - 12
     - In a slow supply ramp the TFCS start-up pull-down follows one inverter and the injection two, so a partly released pull-down balances the Banba loop inside its dead band (I_TF 10 to 15 uA). bias_ok never rises, the code stays at 32 and Imod is about 30% high.
     - High
     - The start-up reads the loop's own diode current through a replica npn13G2, with no injection into the loop nodes. After the third review its pull on VPT is continuous, a PTAT threshold less half that current, so it has no decision to flip.
     - Own rows slow_sweep_ip and slow_sweep_itf (slow_ramp bench: a DC sweep of VDD up from 0.8 V, above the band where the PTAT start-up relaxes, against the same loops started by a transient), at every corner, in 20 samples at typical and 20 at slow_cold. On the first cut, with the sweep then starting at 0.3 V, they failed for typical sample 1 and slow_cold samples 1, 7, 9, 11 and 14; with the first-cut TFCS loop in the present slow_cold decks the sweep from 0.8 V still ends in the stall for samples 7, 11 and 14. The sweep now starts at 0.9 V, from where it no longer catches the stall (case 32).
   * - 13
     - The coarse supply guard is one npn13G2 against one, so bias_ok rises above 1.08 V in about one die in seven and such a die never calibrates at the lowest supply.
     - High
     - Partly fixed. The guard compares a fraction of VDD with eight npn13G2 in common centroid and spreads by about 2.5 mV. The fine detector still follows I_TF at code 28 (26 mV one sigma), and it cannot sit lower because the TFCS loop loses regulation below about 1.045 V at ss and 0 C. bias_ok rises between 0.98 and 1.09 V in 20 typical samples and between 1.03 and 1.09 V at slow_cold.
     - Own rows bias_ok_level and supply_trim_error at every corner, bias_ok_level_mismatch in 20 samples at typical and bias_ok_level_mismatch_cold in 20 samples at slow_cold (law bench). Both mismatch rows are still missed and listed in signoff/pending.
   * - 14
     - With VDD up and VDDH absent the drain-matching amplifier rails the sink gate, and when VDDH arrives the sink asks for 2 to 4 times Imod for microseconds. The same follows any VDDH dropout.
     - High
     - Until VCAS passes two hv thresholds in series the reference is held as a diode, which overrides the amplifier output.
     - Own row laser_surge (sequence bench: VDDH after VDD and a 4 us VDDH dropout, peak junction current over settled, 0.9 to 1.2), at every corner.
   * - 15
     - The copies of the difference in the bias chain run at unequal drain voltages, so Imod over Ibias reads 6.45 at slow_cold and 5.58 at fast_hot and the law error is -7.7% at slow_cold.
     - High
     - Every copy of the difference and both NMOS mirrors are cascoded to one drain voltage, with lv cascodes in the bias leg. With the chain accurate the law came out about 10% steep, so the PTAT copy is smaller and the delivered TFCS copy is three quarters of a branch.
     - Rows bias_ratio and main_law at every corner (top bench), and imod_rise and imod_rise_mismatch (cal bench) for the law.
   * - 16
     - At 3.0 V, 70 C and the largest Imod the 250 um cascode with VCAS near 1.6 V may leave saturation at the bottom of each one, and CI's fast_hot corner runs at 3.6 V.
     - Medium
     - Checked at ff, 70 C, 1.08 and 3.0 V: OUT sits at 1.07 V and node C at 0.38 V with data high, so the cascode stays saturated. The cascodes are now 160 um for the fall time, with VCAS about 40 mV higher.
     - Own rows eye_5g_low_supply, rise_time_low_supply and fall_time_low_supply (eye bench at fast_hot with VDD 1.08 V and VDDH 3.0 V), and the crossings.
   * - 17
     - The eye bench holds code 28 at every corner and so drives 7.9 mA at fast_hot and 4.3 mA at slow_cold, currents no calibrated die runs.
     - Medium
     - Every bench whose figure depends on the size of Imod (eye, buffer, ripple, sink loop) first finds its code by a binary search on the delivered TFCS copy in its own session. The cal bench is one command bench that writes its search and its held-code operating points as two decks on the sign-off netlist.
     - Rows eye_5g, rise_time, fall_time and eye_10g, which now run at codes 28, 12 and 46 (clean-clone run of 2026-12-22).
   * - 18
     - The buffer shows 0 dB of peaking and 3.6 GHz, so its shunt feedback does not set the specified damping factor of 0.707.
     - Medium
     - Not fixed. A two-pole fit gives 0.953 to 0.956 on the extracted core (clean-clone run of 4d2c141). Three redesigns are recorded in the design notes, and the one that met the row let the off switch conduct at 70 C. The model takes the fitted damping factor and natural frequency from its own block run at each corner.
     - Own row buffer_damping (buffer bench, 0.6 to 0.85 at every corner at the lowest input common mode), listed in signoff/pending.
   * - 19
     - At 0 C the PTAT detector of bias_ok compares a PTAT unit of about 8.1 uA with 7.5 uA from a TFCS copy plus about 0.6 uA of weak pull-down, and sits balanced (kp 0.57 to 0.65 V). bias_ok stays low at code 32 at tt with 1.32 V, at ff with 1.2 and 1.32 V, and at ss with 1.32 V, so such a die never calibrates. At slow_cold one of 20 samples stays low.
     - High
     - The detector's threshold is 5 uA in place of 7.5 uA (its NMOS copy 2 um in place of 3 um). A scratch transient of the loops, bias chain, sink and bias sink at 0 C and code 32 (tt, ff with bcs and wcs, ss with bcs and wcs, each at 1.08 and 1.32 V) gave kp 1.00 to 1.25 V and bias_ok high in every case, where before it stayed low in five of the ten. With kp no longer balanced at slow_cold, the PTAT loop lost the detector's Miller capacitance and the TFCS step residual rose to 0.131% there, so the PTAT compensation capacitor is now 24 um square in place of 16 um (design notes).
     - Own rows bias_ok_level and supply_trim_error at every corner, bias_ok_level_mismatch and bias_ok_level_mismatch_cold (law bench), and tf_step_residual with both loop margins (loop bench) for the capacitor. The crossing ff, wcs, 0 C, 1.32 V of `make crossings`, which had found no bias_ok there, has not been rerun since the fix.
   * - 20
     - The fine supply detector reads a TFCS copy across an untrimmed rppd, so once the code moves its threshold follows the sheet resistance: 1.048 V at code 32 and 1.139 V at code 12 for ss, wcs, 0 C, and 1.155 V at code 11 for ff, wcs, 70 C. At 1.08 V bias_ok falls from the second trial of the search on.
     - Medium
     - No change. cal_sar reads bias_ok only while it waits to start, and a reset returns the code to 32, where the threshold is back near 1.05 V. The search at slow_cold (wcs passives, 1.08 V) ends with code 12 and a TFCS error of 0.04%.
     - RTL bench case with bias_ok falling after the second strobe, and row tfcs_trim at slow_cold (cal bench).
   * - 21
     - When VDDH arrives after VDD, the sink's hold lets go at VCAS of 1.12 to 1.55 V, but node P reaches its working level only once VDDH clears the laser's drop, at 2.6 to 3.0 V. Meanwhile the amplifier rails the sink gate, and the laser peaks at 1.54 times Imod for a 10 us VDDH ramp at tt (1.31 at ff, 70 C and 1.39 at ss, 0 C, 3.0 V), falling to 1.11 for 300 us and 1.005 for 1 ms. A 10 us VDDH dropout gives 1.55.
     - Medium
     - Not fixed. The suggested fix releases the hold on node P itself, above about 0.12 V, which is a change to the drawn sink. Listed in signoff/pending.
     - Own row laser_surge covers a 1 us VDDH ramp and a 1 us return after a 4 us dropout only (sequence bench). No bench runs slower VDDH ramps yet.
   * - 22
     - At ff, 70 C, 1.08 and 3.0 V with the 160 um cascode, VCAS is 1.50 V and Imod is 1% low once OUT falls to 0.81 to 0.83 V, which leaves 0.02 to 0.05 V of the 0.2 V margin above the plan's lowest OUT of 0.85 V.
     - Medium
     - No change. With the bench's VCSEL model at that crossing OUT sits at 1.07 V with data high (case 16), 0.24 V above the 1% point, and the 160 um cascode is what brings the fall time under 70 ps on the extracted core.
     - Own rows eye_5g_low_supply, rise_time_low_supply and fall_time_low_supply (eye bench at ff, 70 C, 1.08 and 3.0 V).
   * - 23
     - The second buffer tail runs at only 0.11 to 0.17 V of V_DS, so its 30:1 mirror gives 5.98 mA at tt and 4.04 mA at ss, 0 C, 1.08 V, not the 7.2 mA that the design notes state. Steering stays at 98.9% or more.
     - Low
     - No resize. The comments and notes now give the ratio and the currents that the review simulated. The edges meet their rows at every corner and at the low-supply crossing.
     - Rows rise_time and fall_time (eye bench), rise and fall of signoff/core.toml, and the low-supply rows.
   * - 24
     - VCAS follows VDD through the replica's feed resistor and spans 1.45 V (ff, wcs, 1.08 V) to 1.85 V (ss, bcs, 1.32 V). At ss, bcs, 0 C, 1.32 and 3.6 V the off-side drain sits at 1.334 V to ground, above 1.32 V, while its V_DS, V_GS and V_GD stay under 0.95 V.
     - Low
     - Not fixed. Listed in signoff/pending.
     - Own row lv_stress covers only the rails arriving one at a time (sequence bench). No row reads the off-side drain at the ss, 0 C, 1.32 V, 3.6 V crossing.
   * - 25
     - The changed buffer still shows 0 dB of peaking and 3.5 to 4.2 GHz at five corners, so the damping factor of case 18 is still not met.
     - Low
     - As case 18.
     - Own row buffer_damping, listed in signoff/pending.
   * - 26
     - Cal bench at slow_cold, 20 samples, with the SAR and the extracted core: the Imod rise reads 1.639 to 1.917 mA (sample 14 under 1.7 mA) while every TFCS error stays within 0.9%. The cascode bias replica runs at about 8 uA/um against 29 to 37 uA/um in the 160 um cascode, so node P sits at 0.16 V at ss and 70 C and the sink is near triode, and the drain-matching amplifier's offset moves the rise by about 0.7% a millivolt.
     - High
     - The replica current is four PTAT units from VPP, at the cascode's density over temperature and process, and the clamp diodes no longer take part of it. The switch is 120 um, because at ss and 70 C it saturated at P 0.196 V. The amplifier pair is 12u/3u over 4u/4u loads.
     - Own rows imod_rise_mismatch_cold, tfcs_trim_mismatch_cold, imod_rise_mismatch_hot, tfcs_trim_mismatch_hot and sink_headroom (cal bench).
   * - 27
     - Same run: Imod after calibration spreads by 7.8% (one sigma) at 0 C, -12.9% to +18.3% of the law; 8.8% at fast_hot in the 13 samples whose held-code deck solved; 7.3% at typical in the eye bench. The trim sets I_TF, not I_P/I_TF, and both loops' offsets and the copies' mismatch move that ratio, multiplied by about 1.4 in the subtraction.
     - High
     - The PTAT loop runs its va branch at four units (V_T ln32) with a 32u/2u pair, the TFCS loop has eight diodes against 128 (V_T ln16) with a 24u/3u pair, and every held-code point is found afresh so that every sample gives its figures. The one-sigma target of 3% is not reached; the rows stay listed with their figures.
     - Own rows law_error_mismatch, law_error_mismatch_cold, law_error_mismatch_hot, imod_spread_cold and imod_spread_hot (cal bench, 20 samples).
   * - 31
     - At ff, 70 C the eye bench's calibrated Imod is 7.5% lower at 1.08 V than at 1.32 V, a loss in IMOD_REF that the trim, reading I_TF alone, cannot see.
     - Medium
     - No circuit change for this case alone. With the code found at the corner supply held, Imod at 1.08 V is 1.0% under its 1.32 V value at fast_hot, and within 0.4% at typical and 0.7% at slow_cold, with the larger loops and the new cascode bias. The eye bench's figure compared codes found at each supply with VDDH at 3.0 V, and that comparison was not rerun on the old circuit.
     - Own row imod_line (cal bench, DC points at 1.08 and 1.32 V at every corner).
   * - 32
     - The slow-ramp rows no longer follow a ramp through the band where case 12's stall lies. Their DC sweep starts at 0.9 V from an operating point that dynamic gmin stepping finds (every slow_cold sample of `signoff sim ... slow_ramp --corner slow_cold --samples 20`). With the first-cut TFCS loop put into copies of the present slow_cold decks, seeds 1 to 20, the sweep from 0.8 V ended in the stall for 8 seeds (TFCS ratio 0.363 to 0.418) and found no operating point for 4 more, while from 0.9 V all 20 ended at 1.000. A 100 us ramp transient from 0 V (loops, bias chain, cascode bias, core, bias sink and laser at ss, wcs, 0 C, 1.08 V, code 32) caught the same fault in 6 of the 7 seeds that finished, with the delivered TFCS copy at 7.4 to 8.1 uA against 20.2 uA and the laser at 6.66 to 7.15 mA against 5.58 mA in the seventh.
     - Medium
     - Not fixed yet. Suggested: run the slow-ramp rows as a ramp transient from 0 V, or start the sweep from the end of such a ramp, and check again that the first-cut start-up fails them. A 100 us ramp took 30 to 60 s a seed in the scratch deck. With the present loops it ended running in 19 of 20 slow_cold seeds (delivered copy 19.6 to 20.4 uA), with bias_ok rising once in each at 1.042 to 1.058 V, and one stopped with "timestep too small" at the PTAT diodes near 0.82 V.
     - None below 0.9 V. Own rows slow_sweep_ip and slow_sweep_itf with their mismatch rows once they ramp from 0 V. The law bench's bias_ok sweep starts at 0.9 V as well.
   * - 33
     - With data low the OUT-side switch sees 0.31 to 0.35 V of V_GS at ss, bcs passives, 70 C and 1.08 V, because node P follows VDD through the on switch's gate while the buffer's low level stays near 0.55 V. Under the 30 mV tone P moves between 0.206 and 0.237 V and the switch leaks 10 to 31 uA into OUT, which is nearly all of the 1.64% that the ripple bench reads there (copy of the deck of `signoff sim crossings/crossings.toml ripple --corner ss_bcs --at temp=70`). The same deck with the 100 um switch of the second cut reads 2.34%, against 2%. With static data the leak takes about 0.6% off Imod at this crossing (20 to 24 uA at each data level, scratch operating points), which the trim cannot see. At ss, wcs, 70 C, where the cal bench's 70 C point runs, it is about 4 uA and the ripple reads 0.33% (`signoff sim ... ripple --corner slow_cold --at temp=70`).
     - Medium
     - Not fixed yet. Suggested: set the buffer's low output level, or node P, from a reference rather than from VDD, so that the off switch stays under about 0.2 V of V_GS at 1.08 V and 70 C.
     - Row ibias_ripple at the three corners only. The crossing runs (`make crossings`, 1.678% at ss, bcs, 70 C, outside CI) read it without mismatch, and no row reads the off-side current.
   * - 34
     - The supply supervisor has no hysteresis. In 100 us VDD ramps of 19 mismatch draws at slow_cold (the scratch deck of case 32) bias_ok rose once in each, at 1.042 to 1.058 V. The draw that trips at 1.058 V, held at 1.08 V behind 0.5 Ohm with the 30 mV, 1 MHz tone of the ripple row, dropped bias_ok on every cycle, 20 edges in 10 us, falling at 1.045 V and rising at 1.074 V. cal_sar reads bias_ok only while it waits to start, so the search still runs, but the supervisor cannot serve as the power-on reset that case 28 asks for.
     - Low
     - Not fixed yet. Suggested: 20 to 40 mV of hysteresis before any reset is taken from sv, for example a second unit of the 64's mirror switched in while sv is high.
     - None. The law bench reads the first rise of a DC sweep without the tone, and the ripple bench does not read bias_ok.
   * - 35
     - The PTAT-fed replica makes VCAS rise with temperature, so it now spans 1.51 V (ff, 0 C, 1.08 V) to 1.94 V (ss, 70 C, 1.32 V), against 1.45 to 1.85 V in case 24. The off-side drain of the switch reaches 1.352 V at ss, wcs, 70 C, 1.32 and 3.6 V. At ss, wcs, 70 C and 1.08 V VCAS stands 0.77 V above VDD, so the pull-down meant for an absent VDD (xmpull) conducts 4.3 uA of the replica's 42.5 uA in operation. VCAS is then 53 mV and node P 6 mV lower than with that device off, at the crossing where P is least (0.220 V, the sink about 15 mV under its V_DSsat of 0.235 V). Figures from scratch operating points of the loops, bias chain, cascode bias, core and laser with static data at codes 12, 28 and 47.
     - Low
     - Not fixed yet. Suggested: turn the pull-down on from a VDD-absent flag rather than from VDD alone, and bring the top of VCAS back to about 1.85 V, which also answers case 24.
     - Own row sink_headroom reads P at this crossing (cal bench at slow_cold, 70 C point) against 0.2 V, which is below the sink's own V_DSsat. No row reads the off-side drain at ss and 1.32 V.
   * - 36
     - Case 21 on the third cut. With VDD up and VDDH ramped from 0 V in 10 us the laser peaks at 1.45 times its settled current at tt, 30 C (code 28), 1.34 at ff, bcs, 70 C (code 47) and 1.35 at ss, wcs, 0 C, 3.0 V (code 12). In a 100 us ramp it peaks at 1.25 at tt and 1.06 at ff. In the 10 us ramp at tt the hold lets go at VDDH 1.56 V (VCAS 1.40 V), and the peak comes at VDDH 2.77 V with P still at 0.19 V. Scratch transients of the loops, bias chain, cascode bias, core, bias sink and laser. The 30 pF on VCAS brought only the 1 us case of the sequence bench under 1.2.
     - Medium
     - Not fixed yet. Suggested: as in case 21, release the hold on node P itself rather than on VCAS, and add 10 us and 100 us VDDH ramps to the sequence bench.
     - Own row laser_surge covers 1 us edges only. Listed in signoff/pending under second-cut-findings with the figures of the second cut.
   * - 37
     - Imod over Ibias has no row in mismatch, and the trim sees neither current's mirror. In 20 mismatch draws at typical (scratch operating points of the loops, bias chain, cascode bias, core, bias sink and laser at code 28, data high, Imod at the core's OUT pin over the bias sink's current) it reads 5.89 to 6.21, mean 6.07 and one sigma 1.36%. With only the hv devices drawing it spreads by 0.79%, so the hv devices, whose mirrors sit in the bias sink, give about a third of the variance. Three sigma reaches the 6.3 limit of the bias_ratio row.
     - Low
     - The cal bench now prints Imod over Ibias at the corner temperature from its held deck, and the own row bias_ratio_mismatch holds it to 5.7 to 6.3 in its 20 typical samples. It read 5.751 to 6.120 in the clean-clone run of ee33dc3 (extracted core), inside the row but within 1% of its lower end, so the bias sink's mirror is not enlarged yet.
     - Own row bias_ratio_mismatch (cal bench, 20 samples at typical), and row bias_ratio at the three corners (top bench).
   * - 38
     - Settled Imod fall 74.1 ps at ss, wcs, 70 C and low supplies, as the switch gates fell to 0.49 V.
     - High
     - Larger buffer tails and first pair. The low gate reaches 0.30 V.
     - Own rows fall_time_slow_hot and rise_time_slow_hot.
   * - 39
     - Eye measure called each bit by its own level: 10 Gb/s read 73 to 77%, but 7 to 51% over sent bits (extracted core, clean-clone run 78d637d).
     - Medium
     - Opening taken over the sent PRBS7. Stretch row eye_10g missed.
     - tests/test_eye_measure.py.
