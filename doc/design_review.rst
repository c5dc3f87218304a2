Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan, the locked limits and the tool notes, and who worked concrete failing cases by hand. A second reading of the plan added case S1, and a review of the first whole converter added D1 to D9. The table keeps each case that held, the fix taken and the run that now covers it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - At ss_hot (1.08 V, 100 C) an output at either end of the +-0.25 V swing leaves 0.29 V for two devices, while each needs about 4kT/q plus its overdrive. Gain at the swing ends falls to 41 to 54 dB and the static error alone reaches 0.34 to 0.44 % of Vref.
     - serious
     - PMOS input pair with the folding current in NMOS, output branch below the tail current at an inversion coefficient of 0.3 or less, cascode bias that tracks saturation voltage. Headroom is checked at ss_hot.
     - residue bench with full-scale inputs at every corner, and the loop bench's ota_gain_swing_db. Loop runs gave 61.1 dB (typ) and 49.7 dB (ss_hot) with 0.25 V per side, so the swing target of 60 dB is missed at ss_hot. The residue error is still over its row (0.45 % at typ, 2.38 % at ss_cold, where stage 1 runs out of output headroom at negative full scale), so the case is open.
   * - R2
     - A common-mode probe at the differential break never passes through the CMFB loop, so it finds no crossing, and a CMFB of the wrong sign shows only as a railed operating point.
     - serious
     - couvra_mdac brings out cmc/cmg, the CMFB capacitor node beside the gates it drives, strapped in couvra_stage. The common-mode Tian probe breaks the loop there, and a run with no crossing fails.
     - loop bench (cm_pm_deg) at every corner: 69.0 to 82.6 degrees. The planted CMFB-sign fault drives the stage 1 common mode 242 mV off k3 at ss_cold, the deck's operating-point check fails, and cm_phase_margin fails at every corner it was run (typ and ss_cold with `signoff sim` on a patched copy, all four in `signoff run`).
   * - R3
     - In AC and .noise the summing nodes and the CMFB node touch only capacitors, gates and open switches, so their operating point comes from leakage and gmin. Gain, bandwidth, margins and amplify noise would be taken at a railed point.
     - serious
     - The loop and noise decks hold every capacitor-only node at its end-of-amplify level from a short transient of the same deck, through paths that act below 1 Hz, and print and check the output common mode and output-device saturation.
     - loop and noise benches at every corner. The first CMFB left the end-of-amplify common mode 21.6 to 72.7 mV above k3 and the deck voided its figures; after D1 it is 1.8 to 7.9 mV above k3 and every figure is taken. The loop deck also pins the outputs for its operating points after the transient, which made the operating points at the residue extremes converge.
   * - R4
     - Stage 6 drives only the flash, about 30 fF against 0.65 pF, so its crossover is 2.3 times higher and its margin about 43 degrees.
     - serious
     - couvra_load, a copy of a stage's sampling network, loads stage 6 beside the flash. The loop bench runs stage 1 and stage 6 and prints the worse.
     - loop bench, both positions, every corner.
   * - R5
     - At ss_cold and 1.08 V a complementary switch passing 0.54 to 0.6 V has both devices near threshold. A 20 um flip switch is about 5 kohm, a 310 MHz pole costing 23 degrees of margin.
     - serious
     - DAC switches touch only REFP (PMOS) and REFN (NMOS), with Cs split 2 + 2. The top-plate switch is an NMOS at 0.30 to 0.35 V. Sampling and flip switches are sized at ss_cold from a resistance sweep, long channels first.
     - switch sweep at ss_cold (recorded in doc/design_notes.md), residue and loop benches and the adc bench at ss_cold.
   * - R6
     - A start-up row of "within 5 % of the final current" passes a generator stuck at zero or one whose start-up leg never turns off.
     - serious
     - The startup deck compares with a copy forced into the wanted state and prints the run length when the generator ends off that reference or its start-up leg still conducts. The adc bench checks its operating-point bias current against the same kind of reference before it prints SNDR.
     - startup bench at every corner (0.90 to 0.99 us). The planted fault (start-up gate tied to its source) fails bias_startup at ss_cold, where the core never starts; at the other corners leakage starts it.
   * - R7
     - With DC inputs and no output reset every amplify starts from the same residue, so settling is never tested.
     - serious
     - Each measured input follows a sample that leaves the opposite extreme residue. The inputs include both sides of both thresholds and full scale.
     - residue bench at every corner, with 16 measured inputs each preceded by the opposite extreme.
   * - R8
     - About 1,000 PSP devices at 3 to 9 CPU seconds per cycle make a 128-sample run 7 to 33 minutes, and CI holds five such runs and the fault copies.
     - serious
     - 64 samples of 7 cycles, start from the operating point, 10 settling cycles, explicit maximum step, only DOUT and supply currents saved. A 10-cycle probe at ss_cold sets the bench time limit.
     - the probe took 3.3 CPU minutes for 10 cycles at ss_cold, and each full run about 21 CPU minutes (README, Run time).
   * - R9
     - A DOUT of 128 at zero input is not a property, because 0 V is the 127/128 transition.
     - minor
     - DOUT is described by its transition at 0 V. The all-01 case stays a logic test.
     - not built yet (logic bench and model).
   * - R10
     - Load and switch budgets used typical capacitors.
     - minor
     - Budgets restated with wcs capacitors (0.70 to 0.75 pF load, 177 ohm sampling switch).
     - loop bench UGF at ss_hot, tracking at ss_cold.
   * - R11
     - Comparators run at two common modes, but one position was benched.
     - minor
     - The offset row measures the stage 2 to 6 position. The stage 1 and flash positions are run once outside CI.
     - offset bench, and the recorded runs in doc/design_notes.md.
   * - S1
     - While a stage samples, its OTA runs open loop with the top-plate switch fixing its inputs. A 5 mV offset with 1.4 mS into 0.16 pF drifts 44 mV/ns, so the outputs reach the rails and amplify starts with collapsed cascodes. The residue and adc benches use matched devices.
     - serious
     - A switch shorts outp to outn during the stage's sampling phase.
     - the output-reset switch is in couvra_mdac. One residue run and one whole-converter run at typ with fixed-seed mismatch in every device (seed 7) are recorded in doc/design_notes.md.
   * - D1
     - CMFB. The refresh capacitors sat across the outputs only while the stage sampled, and were charged against the ib diode, which carries the wrong current ratio at the wrong drain voltage. The common mode was held while sampling, not where the next stage samples, and stage 1 ended amplify 22 to 73 mV above k3.
     - serious
     - Refresh capacitors (75 fF) across the outputs in amplify beside 25 fF sense capacitors, recharged to k3 less the gate voltage of a 1/16 replica of one half of the OTA whose sink drain is held at xref like the folding nodes. Their cmc side opens on the early amplify phase: opened with the amplify phase, they stored the kick of the next stage's top-plate switch and left the common mode 10 to 17 mV high (doc/design_notes.md).
     - loop bench at every corner (`signoff sim ... loop`, and the same figures in the clean-clone CI run of commit b466073): stage 1 ends amplify 3.9 (typ), 5.0 (ss_hot), 7.9 (ss_cold) and 1.8 mV (ff_cold) above k3, within the 10 mV check, so the loop figures are taken. The CMFB-sign fault is a [[fault]] again and is caught by cm_phase_margin in that CI run, with 0 degrees at every corner.
   * - D2
     - Output stack at +-0.25 V per side and 1.08 V: the output branch runs near an inversion coefficient of 1.5 at 100 C, and the gain at the residue extremes falls to about 50 dB.
     - serious
     - Not repaired yet (wider output devices, re-centred cascode bias).
     - the loop bench prints ota_gain_swing_db, the lowest gain over zero and both extremes: 51.2 dB at ss_hot, 59.6 dB at typ, 57.5 dB at ff_cold, 61.4 dB at ss_cold. Listed on signoff/pending as ota_gain_swing.
   * - D3
     - Feedback factor 0.31 against 0.45: the input pair puts about 120 fF on each summing node and the OTA reaches about 250 MHz at ss_hot.
     - serious
     - Not repaired yet (input pair sized for a feedback factor of 0.40 or more).
     - ota_ugf: 249.6 MHz at ss_hot, missed, listed on signoff/pending.
   * - D4
     - The four-input comparator's threshold shrinks when its signal common mode sits above the threshold pair's, and the offset bench feeds the signal at k3.
     - serious
     - D1 puts the stage outputs within 8 mV of k3. The offset bench still feeds k3, and the flash-position thresholds are not measured yet.
     - offset bench (comparator_offset) at k3 only, for now.
   * - D5
     - Residue bench: each point follows a +-0.24 V input, not an opposite-extreme residue, and the first point is measured about 3 cycles after the operating point.
     - serious
     - The input sequence now starts after 8 cycles at zero, because with the D1 CMFB the first point at ss_cold gave a 158 mV error while the common mode settled. The predecessors, the mirrored order and the diagnosis of the error that follows the decision are not done yet.
     - residue bench at every corner (residue_error): 0.507 % (typ), 0.452 % (ss_hot), 0.598 % (ss_cold) and 0.630 % (ff_cold) in the clean-clone CI run of commit b466073, missed and listed on signoff/pending; README, Results.
   * - D6
     - Noise bench: the sampled term leaves out the charge that the summing-node parasitic carries.
     - serious
     - Not repaired yet.
     - noise bench: 218.8 uV at typ, read without the summing-node term.
   * - D7
     - CI cost: the loop bench took 15 to 22 CPU minutes a corner in three transients with stiff holds, and CI took 45 minutes before the mismatch row and the CMFB-sign fault came in.
     - serious
     - The loop deck runs one transient of 10 cycles (zero, then each residue extreme for a cycle), holds of 1 ohm with 1e6 H that the first operating point uses and the transient leaves alone, all four Tian probes in two ac sweeps that keep the operating point (`option noopac`), KLU and trapezoidal integration. The whole-converter decks run gear with xtrtol=20 and abstol=1e-10 (43 % fewer CPU seconds than xtrtol=7 on a 12-cycle probe, the same SNDR at typ; trapezoidal integration was faster than xtrtol=7 too, but stopped some runs with a time step too small). The residue deck runs KLU and trapezoidal integration (6.2 instead of 10 CPU minutes at typ, and nearer its converged figure than gear), the noise deck trapezoidal integration at the default reltol for the transient that sets its held levels and an rppd check over one decade, and the offset search a 0.5 mV resolution.
     - README, Run time: minutes per bench and corner, and the wall time of `.ci/run`: 36.0 minutes in the clean-clone CI run of commit b466073. The residue bench is still over 5 minutes a corner (7.3 to 8.2).
   * - D8
     - Comments that disagree with the circuit, and couvra_load copied by hand from the MDAC's front end.
     - minor
     - The OTA comments touched by D1 give the currents and gate capacitance measured at typ (sinks 380 uA and 0.47 pF). The rest, and a test that compares couvra_load with couvra_mdac, are not done yet.
     - not covered yet.
   * - D9
     - Amplify settling rings after a large residue step and still moves about 0.5 mV per ns at the next stage's sampling instant.
     - serious
     - Not repaired yet.
     - residue bench, as D5.
