Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan, the locked limits and the tool notes, and who worked concrete failing cases by hand. A second reading of the plan added case S1, a review of the first whole converter added D1 to D9, and a fresh-machine run added F1. The review of the drawn MDAC and the amplify plan added E1 to E6, S1 to S5 and M1 to M3; its cases on the reset of the next stage are entered here as E2, S1b (its S1), S2 and M2. A review of the amplify budget (doc/design_notes.md, Amplify budget), written before the changed amplifier was simulated, added B1 to B16; one helper worked its cases by hand from the budget, the specification and the plan. The table keeps each case that held, the fix taken and the run that now covers it. Figures name the run that made them.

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
     - Refresh capacitors (75 fF) across the outputs in amplify beside 25 fF sense capacitors, recharged to k3 less the gate voltage of a replica of one half of the OTA whose sink drain is held at xref like the folding nodes. Their cmc side opens on the early amplify phase: opened with the amplify phase, they stored the kick of the next stage's top-plate switch and left the common mode 10 to 17 mV high. On the drawn MDAC the replica sink is 1/17 of xm3, which centres the extracted common mode (doc/design_notes.md).
     - loop bench at every corner on the extracted MDAC: stage 1 ends amplify +1.5 (typ), +1.6 (ss_hot), +1.7 (ss_cold) and -1.5 mV (ff_cold) from k3, the last stage -2.5 (ff_cold) to +4.8 mV (ss_cold), within the 10 mV check, so the loop figures are taken (`signoff run signoff/couvra_mdac.toml` on Magic's extraction, in the clean-clone CI run of commit 6f783f7, whose converter half was stopped). The CMFB-sign fault is a [[fault]] and patches the schematic and the layout script alike; README, Results, gives the run that caught it.
   * - D2
     - Output stack at +-0.25 V per side and 1.08 V: the output branch runs near an inversion coefficient of 1.5 at 100 C, and the gain at the residue extremes falls to about 50 dB.
     - serious
     - Three attempts (doc/design_notes.md, OTA gain at the residue extremes): wider cascodes with a re-centred PMOS cascode bias, a gain-boosted PMOS cascode with tp held one PTAT drop under vdd, and faster folding nodes. The OTA now has the PMOS boost, xm5/xm6 of 48 um at L = 0.3 um and xm7/xm8 of 120 um at L = 0.13 um.
     - the loop bench's ota_gain_db is now the lowest gain over zero and both residue extremes. On the schematic it went from 51.2 to 57.2 dB at ss_hot (loop deck of the working tree of 21 Dec), still under 60 dB, and the row stays on signoff/pending; README, Results, has every corner on the extraction.
   * - D3
     - Feedback factor 0.31 against 0.45: the input pair puts about 120 fF on each summing node and the OTA reaches about 250 MHz at ss_hot.
     - serious
     - The 0.31 was the ratio of loop gain to OTA gain, which holds the loading of the feedback network too. The loop bench now prints beta as the summing-node share of the fed-back voltage at 10 MHz: 0.416 at ss_hot and 0.396 at ff_cold with the 64 um pair. The pair is now 56 um (0.423 and 0.404 on the schematic), and the output branch carries 105 instead of 80 uA at typ for the slew rate that D9 needs.
     - loop bench (beta, ota_ugf_mhz) at every corner. On the extraction the summing nodes gain about 35 fF of wiring and beta falls under 0.40 (listed as summing_node_budget); README, Results, gives ota_ugf at each corner and signoff/pending what is missed.
   * - D4
     - The four-input comparator's threshold shrinks when its signal common mode sits above the threshold pair's, and the offset bench feeds the signal at k3.
     - serious
     - The offset bench feeds its signal at the output common mode that the loop bench measured for stage 1 at typ and at 0 C and 100 C, interpolated in temperature, with the source run named in the deck. The flash position's thresholds are measured once per corner by benches/flash_threshold.sp and recorded in doc/design_notes.md for the model.
     - offset bench (comparator_offset) at both temperature ends; the recorded flash-position runs.
   * - D5
     - Residue bench: each point follows a +-0.24 V input, not an opposite-extreme residue, and the first point is measured about 3 cycles after the operating point.
     - serious
     - 16 inputs (+-0.5, 0.4, 0.3, 0.2, 0.155, 0.115, 0.06 and 0.02 V), each measured once after a full-scale input of the opposite sign and once after one with the same decision, the second half the first mirrored, 44 samples from the sixth cycle on, each point's predecessor printed beside its error. A diagnostic run found the error of about 2 mV that followed the decision to be the bench's own: it read Vref as stage 2's top-plate charge kicked REFN by 1.7 mV, and Vin during stage 1's sampling edge. The bench now reads Vin at the source, Vref 0.5 ns before stage 2 samples, and the residue where stage 2's top-plate switch opens (doc/design_notes.md).
     - residue bench at every corner; README, Results. The full-scale points after an opposite extreme still miss the row at ss_cold and ss_hot (signoff/pending).
   * - D6
     - Noise bench: the sampled term leaves out the charge that the summing-node parasitic carries.
     - serious
     - The deck takes the summing-node parasitic from the node's capacitance at 10 MHz less the array's, and meas.noise refers the held charge with it, 2kT(Cs + Cf + Cp)/(Cs + Cf)^2 for the top-plate term; tests/test_noise.py checks the referral against known kT/C values.
     - noise bench at every corner; on the extraction at typ Cp is 107 fF and input_noise 231.7 uV (`signoff sim signoff/couvra.toml noise --corner typ`, working tree of 21 Dec).
   * - D7
     - CI cost: the loop bench took 15 to 22 CPU minutes a corner in three transients with stiff holds, and CI took 45 minutes before the mismatch row and the CMFB-sign fault came in.
     - serious
     - The loop deck runs one transient of 10 cycles, holds that the first operating point uses and the transient leaves alone, all four Tian probes in two ac sweeps that keep the operating point, KLU and trapezoidal integration. The whole-converter decks run gear with xtrtol=20 and abstol=1e-10, the residue deck trapezoidal integration with KLU, the noise deck trapezoidal integration at the default reltol. Magic writes each finger of the drawn MDAC as its own device, so the converter's benches simulate the extraction with the fingers merged back (tools/merge_fingers.py), every capacitor kept.
     - README, Run time: minutes per bench and corner, and the wall time of `.ci/run`. The residue bench is over 5 minutes a corner (signoff/pending).
   * - D8
     - Comments that disagree with the circuit, and couvra_load copied by hand from the MDAC's front end.
     - minor
     - The OTA's comments give the currents and gate capacitance of an operating point at typ. couvra_load gained the flip and DAC switches that sit on the plates while the MDAC samples, and carries the drawn MDAC's extracted plate wiring.
     - tests/test_load.py fails when a device of the MDAC's sampling network differs from the load's in name, nodes or size.
   * - D9
     - Amplify settling rings after a large residue step and still moves about 0.5 mV per ns at the next stage's sampling instant.
     - serious
     - The residue bench prints, beside each error, how far the residue moves over the last 1 ns before stage 2 samples, and the worst as settle_mv. A slow PMOS booster made the large step worse and runs at 20 uA a side; full scale after an opposite extreme slewed for most of amplify at ss_cold, and the output branch now carries 105 uA at typ instead of 80 (2.73 % to 1.53 % at ss_cold on the schematic).
     - residue bench at every corner (settle_mv); still over the 0.2 mV aimed at, listed as residue_settling.
   * - E2
     - Kick: at the start of amplify the next stage's capacitors, still charged to its residue and DAC levels, throw stage 1's output about 0.26 V differential the wrong way at ss_cold.
     - serious
     - The next stage shorts its bottom plates and its summing nodes positive to negative in the gap before it samples, on a reset per parity from the clock generator (r1, r2). The plate switches are complementary (20 and 14 um NMOS, first 28 and 20 um), the summing-node switch an NMOS of 16 um.
     - residue bench, kick at each point from the charge left on stage 2's array: 264 mV before and 9.6 mV after at ss_cold, 1.0 mV at typ; residue error 1.515 % to 0.781 % at ss_cold on the schematic (doc/design_notes.md, Recorded runs outside CI).
   * - S1b
     - Shorting only the bottom plates leaves the charge on the floating top plates, about 0.2 V of kick.
     - serious
     - The summing nodes are shorted in the same pulse; that switch carries the charge of all three plates and adds 10.5 fF to each summing node.
     - residue bench, as E2. On copies of its deck at ss_cold the summing nodes kept 9.3 mV of difference at the start of sampling after a 0.5 V residue (doc/design_notes.md, MDAC and OTA).
   * - S2
     - A reset taken from the stage's own phases is also on in the gap after sampling, where it would erase the held sample.
     - serious
     - One reset per parity, in the gap before sampling only; each phase waits for its reset to end.
     - clock bench: a dummy load of each parity holds +0.2 V through the other parity's reset and changes by 0.22 mV or less at every corner; wired to the wrong parity it lost 208.6 of 209 mV at typ.
   * - M2
     - A reset from the local buffered phases overlaps the DAC switches by about 0.1 ns, tying REFP to REFN.
     - minor
     - The reset starts two gates after the other phase's select gate turns and ends five inverters before the next phase starts, timed so that the MDAC's own buffered copy clears the DAC gates and the sampling gates.
     - clock bench at every corner, on the gates of an MDAC of each parity: on-edge clearance 0.049 to 0.106 ns and off-edge 0.040 to 0.105 ns, reset 0.199 ns at ff_cold, amplify window 11.06 ns at ss_cold.
   * - B1
     - The budget's slew enhancer turns on too late: its detector's excess current is a few uA at first and has to charge the gates of mirrors about 55 times larger, so the extra current arrives after the summing nodes have mostly closed.
     - serious
     - Pre-bias the mirrors or time a boost over the first 2 ns. Detectors on the summing nodes, on the folding nodes and on the boosters' inputs, rectifying mirrors, and a comparator with switched outputs were run on copies of the loop and residue decks, and a timed boost of about 130 uA for 2.5 ns from an ideal pulse (doc/design_notes.md, Amplify as built). None reached 0.15 V/ns at ss_cold without current at balance, a loss of gain or a failed operating point, and the timed boost took the residue error at ss_cold only from 1.028 to 0.967 %. No enhancer is in the circuit; signoff/pending lists it (slew_enhancer).
     - residue bench at ss_cold on the extraction of commit a084d02: 0.873 %, the full-scale points slewing (`signoff sim signoff/couvra.toml residue --corner ss_cold,ss_hot,ff_hot`).
   * - B2
     - The budget's reset switches are about three times too small for the time constant it asks, and the summing-node switch adds about 8 fF, so the layout must recover about 9 fF of summing-node wiring.
     - serious
     - The switches were sized on stage 2 of the residue bench at ss_cold (doc/design_notes.md, MDAC and OTA, Reset of the next stage): plate switches of 20 and 14 um NMOS with twice that in PMOS, a summing-node switch of 16 um (10.5 fF). The input cascodes, which added 20 fF to each summing node, were taken out.
     - noise bench on the extraction (summing-node parasitic) and loop bench (beta); the parasitic is over the 100 fF budget, listed as summing_node_budget.
   * - B3
     - The budget's 36/1 um NMOS booster pair loses booster speed and gains nothing at the extremes; its level shift leaves the pair too little drain margin; the input pole must stay over three times the booster's unity gain.
     - serious
     - Pair of 24/1 um at the old current, level-shift followers of 16/0.13 um (0.1 V of drain margin at ff_hot).
     - loop bench on the extraction of commit a084d02, every corner: ota_ugf 259.3 MHz at ss_hot and 265.0 MHz at ss_cold, loop margin 78.8 to 81.8 degrees.
   * - B4
     - The budget's gain estimate leaves out the input devices' output resistance on the folding nodes, which alone holds the gain at the low end to about 57.5 to 59 dB at ff_hot.
     - serious
     - A hand model with every device's output resistance (doc/design_notes.md, Amplify as built). PMOS input cascodes recovered 0.5 to 1.1 dB but put 20 fF on each summing node and cost 11 MHz of ota_ugf, so they were taken out again.
     - loop bench on the extraction of commit a084d02: lowest gain 57.4 dB at ss_hot and 54.1 dB at ff_hot; ota_gain stays on signoff/pending.
   * - B5
     - Widening the NMOS cascodes to 64 um, as the budget planned, drops ota_ugf under 250 MHz at ss_cold.
     - serious
     - xm5 and xm6 stay 48 um.
     - loop bench on the extraction of commit a084d02: ota_ugf 265.0 MHz at ss_cold.
   * - B6
     - The replica levels were sized at a fixed 10 uA, but the bias delivers about 11.7, 16.2 and 7.9 uA at ss_hot, ff_hot and ss_cold.
     - serious
     - The level diodes (xmb8, xmb6) were sized in the loop deck with the real bias, and the loop bench prints both levels at zero and both extremes.
     - loop bench on the extraction of commit a084d02: folding nodes 0.174 to 0.176 V at ss_hot, 0.179 to 0.182 V at ff_hot, 0.130 to 0.132 V at ss_cold; cascode sources 0.150 to 0.151, 0.175 to 0.177 and 0.110 to 0.111 V under VDD.
   * - B7
     - The replica levels can differ from the real ones by up to 24 mV at 3 sigma of mismatch.
     - minor
     - Not changed; the levels sit 25 to 30 mV above the 0.15 V where the gain peaks at the hot corners.
     - not run with mismatch.
   * - B8
     - The output load is about 1.48 pF, not 1.1 pF: the rising ramp of 0.05 V/ns per side at 74 uA says so.
     - minor
     - Not changed. With 1.48 pF the rising slew at ss_cold is about 0.05 V/ns per side without an enhancer, a third of the budget's 0.16 V/ns.
     - residue bench at ss_cold, as B1.
   * - B9
     - The pulse's clearances must be measured at the switch gates, after the local buffers.
     - minor
     - The clock bench measures them on the gates of an MDAC of each parity (case M2).
     - clock bench at every corner, as M2.
   * - B10
     - couvra_load stands for a stage and must be reset too, or stage 6 sees the kick that the reset removes elsewhere.
     - minor
     - couvra_load carries the same reset devices.
     - tests/test_load.py fails when a reset device of the MDAC is missing from the load or differs.
   * - B11 to B16
     - Parts of the budget that the review found to hold: no enhancer current at balance, the held sample untouched by the reset, the levels inside their devices' limits at 0 C, the PMOS booster's 28.6 to 29.3 dB, noise and common mode, and 1.48 mW a stage.
     - none
     - none
     - the enhancer is not built; the rest as S2 and the power row (README, Results).
   * - F1
     - Fresh machine: `make adc` in a fresh clone ran its simulation and then failed on a missing matplotlib, because only `.ci/run` installed the packages, and a plain pip install is refused by Debian's Python.
     - serious
     - The make targets create build/venv, which sees the system's packages, install requirements.txt into it and put it first on the path; `.ci/run` reaches the same list through `make test`.
     - `make deps` and `make pytest` in a fresh clone with an empty HOME on Debian's Python, and `make adc` up to the start of its simulation (doc/design_notes.md).
   * - C1
     - Results read as the current circuit's, offsets lacked their bench position, and the unrun ff, 1.32 V, 100 C, where residue_error fails, went unnamed.
     - minor
     - README, datasheet and pending now name each.
     - no run; documents only.
