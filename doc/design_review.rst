Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan, the locked limits and the tool notes, and who worked concrete failing cases by hand. A second reading of the plan added case S1. The table keeps each case that held, the fix taken and the run that now covers it. Figures name the run that made them.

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
     - loop bench (cm_pm_deg) at every corner, and the planted CMFB-sign fault. The loop figures are voided by the operating-point check of R3 for now, so the fault is not caught yet (listed on signoff/pending).
   * - R3
     - In AC and .noise the summing nodes and the CMFB node touch only capacitors, gates and open switches, so their operating point comes from leakage and gmin. Gain, bandwidth, margins and amplify noise would be taken at a railed point.
     - serious
     - The loop and noise decks hold every capacitor-only node at its end-of-amplify level from a short transient of the same deck, through paths that act below 1 Hz, and print and check the output common mode and output-device saturation.
     - loop and noise benches at every corner. At typ the held operating point put the stage 1 output common mode 21.6 mV above k3, over the 10 mV check, and the deck voided its loop figures. The check works; the hold does not yet reproduce the transient's common mode.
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
