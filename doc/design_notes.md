# Design notes

Each entry is a failure met during design, with its cause and the fix.

## Whole converter

**Operating point not found.** The first whole-converter run failed its operating point at ss_cold, and the transient fallback ran out of time steps. The summing nodes of the stages in amplify and the CMFB capacitor nodes connect only to capacitors and gates, so the DC matrix was singular there. A 1 Tohm shunt on every node was too weak against the pivot tolerance. `.option rshunt=1e9` gives each node a 1 Gohm path; dynamic gmin stepping then converges. The leak is about 0.35 nA from a summing node, which moves 0.4 pF by 11 uV in a 12.5 ns hold, far below 1 LSB (3.9 mV).

**RTL lost its ports on a second analysis.** An `op` before the `tran` restarted the Icarus co-simulation with zero ports ("mismatched XSPICE/co-simulator input counts: 17/0"), and DOUT stayed at zero. The bench now runs one `tran` and takes the bias check from its first point, which is the operating point.

**Vector order at the d_cosim bridge.** ngspice maps the first node of a d_cosim vector to its most significant bit. With the order reversed, the clock reached t[2] and DOUT stayed at zero. The bench lists the nodes MSB first, and tests/test_cosim.py checks the worked case and the stage weights through the same bridge.

**Run time.** The 10-cycle probe at ss_cold first took 40 CPU s per cycle. The RTL's XSPICE bridges had cut trtol to 1, and the default sparse solver was slow on 1,300 PSP devices. `.option xtrtol=7 klu` halved the time steps and the cost of each.

**Timestep too small in the whole-converter runs.** The clean-clone CI run of commit a2463f8 ended SIGNOFF FAIL: the adc bench's mismatch sample 1 stopped at 1.563 us with "timestep too small, cause unrecorded", so sndr_mismatch had no value. The same deck with `xmu=0.49` stopped at typ (0.888 us) and in sample 2 (0.538 us), and gear with xtrtol=20 stopped at ff_cold (0.263 us) and in sample 2 (1.188 us), while gear with xtrtol=7 had passed all of them in the CI run of commit 1b89cf3. Every stop fell 0.3 to 0.6 ns after the clock's falling edge. A rerun of the ff_cold case to 270 ns, saving every node, showed the last accepted step of 28 ps ending as p1e fell from 1.34 to 0.19 V in 60 ps, with the odd stages' and the flash's comparators resetting; the step was then cut eleven times without Newton converging, and ngspice named no node, as it does when a device's own convergence test fails. Newton iterations of 50 instead of 10 a point changed nothing, while a current tolerance (abstol) of 100 pA instead of 1 pA let the same case pass. The whole-converter decks now run gear with xtrtol=20 and abstol=1e-10; 100 pA for one phase moves a 400 fF plate by 6 uV.

**Timestep too small on the extracted MDAC.** In the clean-clone CI run of commit 23b2fb3, the first with the drawn MDAC's extraction in all six stages, the adc bench stopped with "timestep too small, cause unrecorded" at ff_cold (1.425 us) and in mismatch sample 2 (1.326 us), under the options that had passed every run on the schematic (gear, xtrtol=20, abstol=1e-10), so sndr at ff_cold and sndr_mismatch had no value and the run ended SIGNOFF FAIL. The loop deck stopped the same way at ff_cold on Magic's own netlist in signoff/couvra_mdac.toml, on refp, and passes with a 100 pA current tolerance (commit 489fa6d). Copies of that CI run's adc decks were rerun under ngspice outside the project tree, one thread each, with only the options changed. Both stops recur at the same instant, so they are deterministic. A rerun of the ff_cold case saving the stage outputs, comparator outputs and phases shows the stop 0.36 ns after the clock's rising edge, as stage 1's early phase p2e falls, with no comparator or logic output moving. Newton iterations of 100 instead of 10 a point (itl4) did not help either case. Trapezoidal integration at xtrtol=20 passed both but stopped at ss_cold (1.038 us), and its SNDR was 46.26 dB at typ and 40.65 dB at ss_hot against 47.39 and 47.69 dB with trapezoidal integration at xtrtol=7 (47.23 dB with gear at typ), so xtrtol=20 is too coarse for it. Gear at xtrtol=7 passed ff_cold (48.88 dB) and sample 2, and took 21 CPU minutes at typ. Trapezoidal integration at xtrtol=7 passed all seven runs of the configuration (typ 47.39, ss_hot 47.69, ss_cold 47.56, ff_cold 48.54, samples 49.31 and 48.88, 50 MS/s 47.73 dB) in 12.4 to 16.4 CPU minutes each, with six to twelve other runs on the 8 cores, and the adc decks now run it, with itl4=100 as tested. Why Newton fails at that edge is not found; a run that stops still fails its row.

**Timestep too small in a reset gap.** In `make signoff` on commit 44ae9bd, the first whole-converter runs with the next stage's reset, the adc bench stopped at typ with "timestep too small" at 138.07 ns, inside a reset gap, under trapezoidal integration at xtrtol=7. On a copy of that deck under ngspice, one thread, gmin of 10 pS stopped at the same instant, trapezoidal integration at xtrtol=5 ended in 18.5 CPU minutes at 47.85 dB and 9.67 mW, and gear at xtrtol=7 in 22.4 minutes at 47.53 dB and 9.66 mW. The whole-converter decks now run trapezoidal integration at xtrtol=5. The 50 MS/s run then ended at typ at 48.36 dB and 9.83 mW (`signoff sim signoff/couvra.toml adc50 --corner typ`, commit c1621bd with that change).

## MDAC and OTA

**OTA gain of 40 dB at ss_hot.** The NMOS cascodes of this kit give gm·ro of only 10 to 15 at 0.2 V, and the short input pair loads the folding nodes. The NMOS cascodes now have gain boosters (PMOS level-shift followers into NMOS pairs), which lifts the common-mode gain to 61 to 66 dB over the corners.

**PMOS cascode bias too low.** At 1/25 of the output current density the cascode bias left 0.3 V across the top sources. It now runs at 1/10.

**Reset-style CMFB loaded the ladder.** Tying the outputs to k3 while sampling dumped the OTA's 117 uA imbalance into the ladder and pulled k3 to 0.83 V. The CMFB became switched-capacitor, described in the next two entries.

**Output common mode off k3.** The first switched-capacitor CMFB laid its refresh capacitors across the outputs while the stage sampled and charged them to k3 less the ib diode's voltage in amplify. It held the common mode while sampling rather than at the end of amplify, and the ib diode gave the sinks' gate voltage at the wrong current ratio and drain voltage. Widening the sinks from 188 um to 210 um only moved the error around: the loop bench found stage 1's end-of-amplify common mode 21.6 (typ) to 72.7 mV (ss_cold) above k3 and voided its figures. The refresh capacitors now sit across the outputs in amplify and are recharged while the stage samples, and their reference is a 1/16 replica of one half of the OTA, with the tail copy's drain set by an input-device copy at the summing-node level and the sink copy's drain held at xref like the folding nodes.

**Next stage's kick stored by the CMFB.** With the refresh in amplify the common mode still sat 10.9 mV (typ) to 17 mV (ff_cold) above k3, although cmc was within 2 mV of the replica (transient probes of stage 1 and a last-stage copy, 12 cycles). Narrower refresh switches and a larger refresh capacitor reduced it, a longer amplify phase (100 ns clock) left +9 mV, and opening the cmr-side switches on the early sampling phase or delaying the output-side switches changed nothing. The cause was timing. The refresh capacitors opened with the amplify phase, after the next stage's early phase had opened its top-plate switch, whose charge kicks the outputs, so the CMFB stored the kicked level and settled the level before the kick above k3. The cmc side of the refresh capacitors now opens on the early amplify phase (pae, the next stage's early sampling phase). The same probes then gave +3.1 (typ), +3.2 (ss_hot), +1.5 (ff_cold) and +6.6 mV (ss_cold, still settling).

**Slow CMFB start-up in the stage benches.** From a dc point in which cmc floats, the outputs start at the supply, and each cycle the refresh removes only part of the error: 30 mV was left after 10 cycles at typ with 50 fF sense and refresh capacitors. The sense capacitor is now 25 fF and the refresh capacitor 75 fF, which keeps 100 fF on each output in amplify, and the loop and noise decks start from an operating point in which the summing-node and cmc holds set typical levels. The residue bench has no holds, and its first point, about 3 cycles after the operating point, gave a residue error of 158 mV at ss_cold and 31.5 % of Vref in the CI run of commit 1b89cf3. Its input sequence now starts after 8 cycles at zero, which gave 0.595 % at ss_cold and 0.469 % at ss_hot (`signoff sim ... residue`), with the first point at +1.5 mV. The 11.9 mV error at -0.49 V that the first CMFB left at ss_cold is gone.

**Loop crossing too low, then margin too small.** The first OTA reached only 152 MHz. Doubling gm gave a 41 degree margin, because the booster's own unity gain (about 200 MHz) and its follower pole sat near the crossing. Three times the booster current and a shorter booster pair gave 67 degrees and 292 MHz at typ.

**Comparator kickback sampled.** With the top-plate switch behind the MDAC's local buffers, the comparators strobed about 100 ps before it opened, and their decision-dependent kickback was sampled (residue errors of 5 mV). The top-plate switches are now driven straight from pse. A further two-inverter delay of the comparator strobe was tried against the ss_hot residue error and changed nothing (0.518 % both ways), so it was not kept.

**Switch sizes.** A resistance sweep at ss_cold (ss, 1.08 V, 0 C) set the complementary switches. NMOS at L = 0.3 um beat 0.13 and 0.5 um at equal width. No bootstrapping was needed.

| Volts | 0.25 | 0.35 | 0.45 | 0.55 | 0.60 | 0.65 | 0.75 | 0.85 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|
| sampling switch, 88 um NMOS with 176 um PMOS per side (ohm) | 23 | 33 | 59 | 135 | 156 | 111 | 48 | 28 | 20 |
| flip switch, 16 um NMOS with 32 um PMOS (ohm) | 126 | 183 | 323 | 740 | 857 | 609 | 261 | 154 | 110 |

**Feedback factor misread.** The figure of 0.31 came from the ratio of loop gain to OTA gain, which also holds the loading of the feedback network on the outputs. The loop bench now takes beta as the summing-node voltage over the fed-back voltage at 10 MHz, where the capacitors alone set it. With the 64 um input pair this gave 0.416 at ss_hot and 0.396 at ff_cold, where the bcs capacitors are smallest (loop runs of the 64 um pair, `ngspice` on the loop deck of the working tree, 21 Dec). A 56 um pair gives 0.404 at ff_cold and 0.423 at ss_hot, about 80 fF of summing-node parasitic per side, and keeps ota_ugf at 262 MHz at ss_hot.

**OTA gain at the residue extremes.** At ss_hot (1.08 V, 100 C) the outputs at +-0.245 V per side leave 0.30 V for two devices above and two below, and the lowest gain over zero and both extremes was 51.2 dB. Three attempts, each with the loop deck at ss_hot:

| Attempt | Change | Lowest gain | Gain at zero | ota_ugf |
|---|---|---|---|---|
| 1 | xm5/xm6 36 to 72 um, xm7/xm8 80 to 160 um, xmb6 doubled to re-centre the PMOS cascode bias | 54.5 dB | 60.0 dB | 222 MHz |
| 1b | as 1, xmb6 four times, which left xm9 0.10 V and failed the saturation check | not taken | 56.8 dB | not taken |
| 2 | gain boost on the PMOS cascodes (NMOS followers into a PMOS-input pair), tp held one ptat drop under vdd | 58.0 dB | 62.3 dB | 220 MHz |
| 3 | as 2, with xm5/xm6 48 um at L = 0.3 um (faster fp pole), folding nodes 0.02 V lower and the boosters' own gain raised | 59.4 dB | 61.5 dB | 270 MHz |

Longer devices in the NMOS boosters left their gain at 23 dB and pushed their doublet into the crossover (50 degrees, 162 MHz), and half their current did the same, so neither was kept. The slow PMOS booster of attempt 3 (29 dB, 10 uA a side) made the large-step settling worse (residue error at typ 0.500 % against 0.389 % without it). The booster now runs at 20 uA a side with shorter devices (25 dB), which gives 58.3 dB at the extremes and 60.6 dB at zero at ss_hot, and 0.369 % at typ. The lowest gain stays under 60 dB at ss_hot and is listed on signoff/pending with this figure.

**Full-scale steps slew at ss_cold.** With the residue bench's new sequence (each point after an opposite extreme and after a same decision), full scale after an opposite extreme was still moving by 16 to 20 mV in the last nanosecond of amplify at ss_cold. The output branch set the slew rate, about 80 uA into 1.1 pF per side, and the 1 V differential step, lengthened by the kick of stage 2's plates at the start of amplify, took most of the phase. Three runs of the residue bench at ss_cold (schematic): the OTA before the PMOS boost gave 2.38 %, the PMOS-boosted OTA 2.73 %, and the same with the output branch raised from 80 to 105 uA and the tail cut from 510 to 434 uA at typ 1.53 %, with the last-nanosecond movement down to 3.3 mV. The last costs 1.1 dB of gain at the extremes at ss_hot (57.2 against 58.3 dB) and keeps ota_ugf at 257 MHz there on the schematic, and it draws 0.2 mW less. It is the design now, and residue_error stays on signoff/pending at ss_cold and ss_hot (0.50 %).

**Common mode on the extraction.** The drawn MDAC put stage 1's end-of-amplify common mode 7.0 mV and the last stage's 9.6 mV above k3 at ss_cold, against the loop bench's 10 mV check, from the extracted capacitance on cmc, cmg and the refresh plates. The replica sink (xrs) went from 1/16 to 1/17 of xm3, which moved both by about 5 mV (1.7 and 4.5 mV at ss_cold, 0.7 and -0.6 mV at ff_cold, loop deck on the extraction).

**Reset of the next stage.** Each MDAC empties its capacitors in the gap before it samples, on its own parity's reset from the clock generator (r1 for the odd stages and the dummy load, r2 for the even stages). Three inverters from the opposite pin give the local copies rsl and rsbl, as for the other phases. On them, complementary switches short cfp to cfn, cap to can and cbp to cbn, and an NMOS shorts sump to sumn. couvra_load carries the same devices, and tests/test_load.py checks them with the rest of its front end.

| Device | Nodes | Size (um) | Capacitance added when off |
|---|---|---|---|
| xzfn, xzfp | cfp to cfn, gates rsl and rsbl | nmos 20/0.3 (ng 5), pmos 40/0.13 (ng 10); first 28/0.3 and 56/0.13 | 45 fF on each cf plate at the first sizes |
| xzan, xzap | cap to can | nmos 14/0.3 (ng 4), pmos 28/0.13 (ng 7); first 20/0.3 and 40/0.13 | 32 fF on each plate at the first sizes |
| xzbn, xzbp | cbp to cbn | as xzan, xzap | 32 fF on each plate |
| xzs | sump to sumn, gate rsl | nmos 16/0.13 (ng 5) | 10.5 fF on each summing node |
| xb13 to xb15 | rsb to rsl | inverters 1/2, 4/8, 16/32 | |
| xb16 to xb18 | rs to rsbl | inverters 1/2, 4/8, 16/32 | |

The capacitances are those of each switch, off, at 10 MHz (0.55 V on the plates, 0.33 V on the summing nodes) at typ, within 0.2 fF over the corners, measured at the first sizes; the plate switches' junctions were not measured again at 0.7 of those widths. The summing-node switch brings the drawn MDAC's 96 to 99 fF to about 107 to 110 fF, over the 100 fF budget, and the plate switches at their first sizes added about 0.11 pF to each output of the stage before, which the plate switches' cut to 0.7 of their width (Plate switches against the stage before, below) reduced.

**Reset switches sized on a network that emptied itself.** The switches were first sized on couvra_load alone with ideal reset pulses, started from initial conditions (`uic`). Its phase buffers then started at 0 V, so the PMOS sampling switches conducted for the first picoseconds and took most of the plates' charge before the reset began. That deck showed 4 % of the charge left with 8 and 4 um plate switches and a 12 um summing-node switch, where stage 2 of the residue bench kept 28 % at ss_cold. In the stage the plates meet near 0.55 V, where both devices of a complementary switch are weak at ss_cold, and the time constant was 0.24 ns. The switches were then sized on stage 2 of the residue bench itself, at ss_cold with the final reset timing (0.36 ns), on copies of the deck under ngspice with stage 2's plates and summing nodes saved (working tree between commits d012526 and 5b73742). The charge left is the array's charge over its capacitance where stage 2's phase rises through a quarter of its level, as a share of the 0.497 V before the reset; the kick is the figure that meas.residue derives from it.

| Plate switches, nmos, cf and each Cs half (um) | Summing-node switch (um) | Left after the reset at 189.7 ns | Kick | Kick after the reset at 289.7 ns |
|---|---|---|---|---|
| 24, 12 | 16 | 4.7 % | 12.0 mV | |
| 20, 16 | 16 | 4.4 % | 11.1 mV | |
| 24, 16 | 16 | 3.4 % | 8.7 mV | 12.4 mV |
| 24, 16 | 20 | | | 9.9 mV |
| 28, 20 | 16 | | | 8.7 mV |

Wider plate switches were taken over a wider summing-node switch, because the summing node is the tighter budget. With the sizes taken, after a 0.5 V residue the plates kept 7.5 to 7.8 mV of difference and the summing nodes 9.3 mV at the start of sampling.

**Kick read at its source.** The kick was first read on stage 1's residue, as its largest move away from its final value in the first nanosecond after stage 2's phase rose. At ss_cold that gave about 80 mV at +-0.5 V after any predecessor, which was not the kick: in the gap after stage 1 samples, its output reset has opened and its flip switches have not closed, so the open amplifier drives the output the wrong way on the difference that the sampling switches' charge leaves between the summing nodes (80 mV at +0.2 V in the clock bench), and it is still moving when stage 2's phase rises. The residue bench now writes stage 2's plates and summing nodes (next.txt), and meas.residue takes the charge left on stage 2's array where its phase rises through a quarter of its level, before its top-plate switches conduct, and throws it onto stage 1's outputs as 0.4 pF into 0.78 pF. Without the reset this gives 264 mV at ss_cold, the 0.26 V of the first drawn MDAC's waveform. The plates' own parasitics, which hold the same leftover, are not counted.

**Open amplifier in the gap after sampling.** The drift above grows with the gap. At +0.5 V after -0.5 V at ss_cold the residue stood at -0.31 V when stage 1's loop closed with the reset's 0.92 ns gap, against -0.20 V with the former 0.74 ns gap (residue bench on the schematic, commit 6327683 and commit 6f6ae4c). The output reset (xrsn, xrsp) is now held through both gaps, on the complement of the amplify phase (pal, pabl) instead of the sampling phase; in the gap before sampling the next stage has already sampled, so holding there costs nothing. With it the residue bench on the schematic of commit d3b8e2a gave 1.033 % at ss_cold, 0.575 % at ss_hot, 0.430 % at ff_hot and 0.159 % at typ (`signoff sim signoff/couvra.toml residue --schematic --corner ss_cold,ss_hot,ff_hot,typ`), against 1.05 % at ss_cold and 0.57 % at ss_hot without it; the full-scale points stayed 4 to 5 mV off at ss_cold after any predecessor, so the rest is the amplifier's slew (Amplify as built).

**Bench mechanics.** Sampling networks float in dc, so the stage benches run with a 10 Gohm shunt on every node. The first loop deck held the capacitor-only nodes with 1e15 ohm and 1 fH during its transients, which made them about twice as slow (100 ns of the loop harness at typ: 99.7 CPU s, against 47.6 s with no holds and 53.8 s with 1 ohm and 1e6 H). The holds are now 1 ohm with 1e6 H during the transient and 1e12 H after it. The amplifier is open at dc, so the hold sources also servo the outputs onto their transient levels. With only that servo, the operating points at the swing ends failed at some corners (singular matrix, then a failed transient operating point), and stepping the targets did not help, because ngspice starts every operating point from scratch. The loop deck now also pins the outputs after its transient, and every level converges.

## Amplify budget

The first drawn MDAC missed the residue row at ss_cold (slew and the next stage's kick) and the gain row at ss_hot and ff_hot (headroom). The changed amplifier keeps the folding and branch currents, adds a reset of the next stage's capacitors, a slew enhancer with no current at balance and stack levels from replica devices, and raises the boosters' gain. This budget was written before the changed circuit was simulated. Its device figures are the PSP operating points of the present OTA in the loop deck on the schematic MDAC at each corner (exploration copies outside the project, commit 98750ca), scaled by hand where a size changes, and the replica levels come from single-device runs of the kit's lv MOS at a fixed 10 uA. Currents are those of the loop deck, which run 16 % above the comments' nominal values at typ because the bias mirrors see unequal drain voltages.

### Levels

The output swings 0.2875 to 0.7875 V per side at full scale. The NMOS stack has 0.2875 V at the low end at every supply, and the PMOS stack has VDD - 0.7875 V at the high end, 0.2925 V at 1.08 V. The best split is about half to each device. With ideal sources in place of xref and pref (loop deck, exploration), the lowest gain over the swing peaked at a folding level near 0.15 V at both ss_hot and ff_hot, and moved by under 0.5 dB for a PMOS level of 0.15 to 0.18 V. The rppd levels of the present OTA sit at 0.162 V (ss_hot) and 0.197 V (ff_hot), so at ff_hot the cascode xm5 is left 0.088 V at the low end.

| Level | Design value at ss_hot and ff_hot | Generator | Single-device runs at 10 uA (ss_hot, ff_hot, typ, ss_cold, ff_cold) |
|---|---|---|---|
| folding nodes fp, fn (booster reference xref) | 0.150 V | NMOS diode 1.4/0.5 um at the sink's current density times about 4.6, NMOS follower 6.4/0.5 um at the sink's density (1.55 uA/um) | 0.143 to 0.164, 0.137 to 0.156, 0.120 to 0.137, 0.116 to 0.133, 0.111 to 0.126 V for a diode of 1.6 to 1.3 um |
| cascode sources VDD - tp, VDD - tn (booster reference pref) | 0.150 V | PMOS diode 3/0.5 um at xm9's density times about 4.9, PMOS follower 14.7/0.5 um with its body on its source | 0.123 to 0.147, 0.120 to 0.143, 0.106 to 0.127, 0.101 to 0.121, 0.099 to 0.118 V |

Both references are a difference of two gate-source voltages, so they follow the thermal voltage and the threshold of the devices that they copy, and both branches take their current from ib like the devices whose drains they set. The boosters already compare each level with its reference through matched followers, so each level lands on its reference within the followers' mismatch. The levels fall to about 0.12 V at 0 C, where the saturation voltages fall too.

### Output stack

Figures per side at ss_hot and ff_hot. Vds is given at the low end, at zero and at the high end of the swing (0.2875, 0.5375 and 0.7875 V), with both levels at 0.150 V and VDD at 1.08 V. Vdsat is PSP's vdss at the present density, and IC is read from gm/Id with n = 1.3.

| Device | Size (um) | Current ss_hot, ff_hot (uA) | IC ss_hot, ff_hot | Vdsat ss_hot, ff_hot (V) | Vds low, zero, high (V) |
|---|---|---|---|---|---|
| xm0 tail | 224/0.3 | 469, 721 | 2.6, 3.6 | 0.188, 0.206 | 0.27, 0.38 (at the summing-node level, not the swing) |
| xm1, xm2 input | 61.6/0.13 | 235, 361 | 1.6, 2.4 | 0.180, 0.203 | 0.49 or more |
| xm3, xm4 sinks | 210/0.5 | 355, 538 | 1.0, 1.4 | 0.158, 0.169 | 0.150 at every output |
| xm5, xm6 NMOS cascodes, widened from 48 um | 64/0.3 | 120, 177 | 0.7, 1.0 | about 0.150, 0.160 | 0.138, 0.388, 0.638 |
| xm7, xm8 PMOS cascodes | 120/0.13 | 116, 174 | 0.4, 0.7 | 0.154, 0.170 | 0.643, 0.393, 0.143 |
| xm9, xm10 PMOS sources | 155/0.5 | 116, 174 | 1.6, 2.2 | 0.167, 0.179 | 0.150 at every output |

At the swing ends the cascode on the loaded side and the source or sink below it sit 8 to 30 mV under PSP's vdss, which the kit's devices cannot avoid in 0.29 V at 100 C. The gain there comes from the boosters. At ff_hot and the low end, with the folding level forced to 0.15 V, xm5 had gm·ro of 5.7 and the sink an output resistance of 1.44 kohm, so the NMOS side presents about A_b × 8.2 kohm. The present boosters give A_b of about 15 (23.6 dB), because their NMOS pair runs at IC 4.5 with 0.05 V of drain margin and the PMOS pair at IC 8.5 with its tail in triode. That gives 54 dB at the swing ends, as the run with forced levels showed.

| Booster | Now | Changed | Gain aim at ss_hot and ff_hot |
|---|---|---|---|
| NMOS (xa), drives xm5 and xm6 | pair 12/1 um, tail 71 uA at typ | pair 36/1 um (IC about 1.5), tail 55 uA | 30 dB or more |
| PMOS (xc), drives xm7 and xm8 | pair 8/0.5 um, tail 49 uA, tail device in triode at ff_hot | pair 24/0.5 um, tail 30 uA, level shift set so that the tail keeps 0.15 V | 30 dB or more |
| level-shift followers (xs) | 29 uA each | 22 uA each | |

With A_b of 32 (30 dB) the NMOS side gives about 260 kohm and the gain at the low end about gm1 × 250 kohm = 4.0 mS × 250 kohm, or 60 dB at ff_hot, and the wider xm5 adds about 1.5 dB. The aim is 63 dB at the swing ends at ss_hot and 61 to 63 dB at ff_hot. A booster's unity gain must stay above β·f_u and below the OTA's second pole: the NMOS booster's gm of about 0.36 mS into about 150 fF at the cascode gate gives about 380 MHz, and the PMOS booster's 0.2 mS into about 180 fF about 180 MHz, against β·f_u of 105 to 130 MHz.

### Slew

A rising output gets the branch current alone, because its folding node takes the whole tail and its cascode cuts off, and a falling output gets half the tail. The enhancer adds current on both sides only while the summing nodes are far apart. Its detector is a PMOS pair of 1/0.13 um on the summing nodes (about 2 fF on each), with a 12 uA tail at typ that the amplify phase switches on. Each side's current is compared with a sink of 0.75 of the tail, and the excess is mirrored about 55 times into an NMOS sink at the folding node on the falling side and a PMOS source at the cascode source node of the rising side. At balance each side carries half the tail, under its sink, so nothing is mirrored. The dead zone is about ±40 mV at the summing nodes, or about 0.1 V of output error. Sink and source are equal, so the common mode does not see them, and in the gap after sampling the detector has no tail.

| Corner | Branch current (uA) | Enhancer, fully on (uA) | Rising slew into 1.1 pF (V/ns per side) | Half tail (uA) | Falling slew (V/ns per side) |
|---|---|---|---|---|---|
| ss_cold | 74 | 100 | 0.16 | 152 | 0.23 |
| typ | 118 | 165 | 0.26 | 252 | 0.38 |
| ss_hot | 116 | 160 | 0.25 | 235 | 0.36 |
| ff_hot | 174 | 260 | 0.39 | 361 | 0.56 |

The 1.1 pF is the load that the ramp of the present residue waveform shows at ss_cold. The bias is a constant-gm generator, so every current of the OTA is 0.6 times its typical value at ss_cold and 1.45 times at ff_hot, and the enhancer follows it.

### Kick and reset

The next stage shorts its bottom plates positive to negative (Cf and both Cs halves) and its summing nodes positive to negative in the gap before it samples, on a reset pulse from the clock generator. The kick left is the charge that the pulse does not remove. Three time constants of each short within the pulse leave 5 % of the 0.26 V kick, 13 mV against the 20 mV aim. The shortest gap is 0.34 ns at ff_cold (clock bench on the schematic), where the pulse must be 0.15 ns or more, so each short needs a time constant of 50 ps there, and of about a third of the pulse at ss_cold, where the gap is 0.74 ns. The summing-node switch adds about 4 fF to each summing node and the detector about 2 fF, against 96 to 99 fF of the present extraction and the 100 fF budget, so the redrawn layout must recover about 6 fF of summing-node wiring (35 fF today).

As built (MDAC and OTA, Reset of the next stage), the pulse is 0.20 ns at ff_cold and 0.36 ns at ss_cold, the summing-node switch adds 10.5 fF and the plate switches are wider than planned, because the plates meet near 0.55 V, where complementary switches are weakest at ss_cold.

### Time line of amplify at ss_cold

Times are from stage 1's sampling phase falling, with the clock bench's lead (0.46 ns) and gap (0.74 ns) at ss_cold on the schematic.

| Time (ns) | Event |
|---|---|
| -0.46 | stage 1's early phase falls: sampling instant, comparators strobed |
| +0.17 | comparator decision at 1 mV overdrive (0.633 ns), sooner with more |
| 0.1 to 0.6 | stage 2's reset pulse, inside the gap |
| 0.74 | amplify phase rises, stage 2 starts to sample |
| 0.85 | DAC and flip switches on after the local buffers |
| 0.85 to 2.45 | slew of up to 0.25 V per side at 0.16 V/ns, kick 13 mV or less |
| 2.45 to 12.04 | linear settling, 9.6 ns |
| 12.04 | stage 2's early phase falls: stage 2 samples the residue |

The linear settling time is 6.3 time constants at β·f_u of 105 MHz (β 0.416, f_u 253 MHz on the extraction at ss_cold), which leaves 0.18 % of the step. The architecture's line of 110 MHz is 5 % above today's figure, and the time line above fits at 105 MHz, so f_u is not raised by current. With the enhancer the linear phase starts from about 0.1 V of error rather than the full step, which leaves more margin than the 6.3 time constants assume.

### Power per stage at typ

| Part | Now (uA) | Changed (uA) |
|---|---|---|
| tail and both branches | 739 | 739 |
| NMOS boosters and their followers | 230 | 176 |
| PMOS boosters and their followers | 137 | 98 |
| bias diodes, level references and CMFB replica | 96 | 120 |
| enhancer detector | | 12 |
| OTA in all | 1,201 | 1,145 |
| OTA power (mW) | 1.44 | 1.37 |
| phase buffers and switch charge, with the reset's (mW) | 0.09 | 0.10 |
| stage (mW) | 1.53 | 1.47 |

The stage stays under its 1.5 mW, and the converter would draw about 9.4 mW at typ with the clock generator's reset drivers.

### Amplify as built

The figures in this section come from copies of the loop deck of `signoff sim signoff/couvra.toml loop --schematic` with each OTA variant put in its place and the devices' operating points printed, run under ngspice outside the project tree, one corner a run. The transient checks used the same deck's 10 cycles with a 50 ps step and, where it says so, ideal switches that empty stage 2's plates in the gap before it samples (an exploration stand-in for the reset, not a circuit of the project).

**Levels at 0.15 V cost unity-gain frequency.** With the replica levels sized for the budget's 0.150 V (xmb8 1.8 um, xmb6 3.6 um), fp sat at 0.139 V and VDD - tp at 0.131 V at ss_hot, and ota_ugf fell from 300 to 281 MHz at typ and from 250 to 233 MHz at ss_hot. At that level the sink runs 20 mV into triode, and near the crossing, where the boosters have little gain left, its lower output resistance takes a larger share of the input pair's signal current away from the cascode. The diodes went to 1.2 um (xmb8) and 2.9 um (xmb6), which puts fp at 0.176 V (ss_hot) and 0.180 V (ff_hot) and VDD - tp at 0.151 and 0.176 V, and gives ota_ugf back (254 MHz at ss_hot, 256 MHz at ss_cold). The gain at the residue extremes moved by under 0.5 dB between 0.15 and 0.18 V, as the runs with ideal level sources had shown.

**Booster width against booster speed.** The budget's NMOS booster pair of 36/1 um at 52 uA with 20 uA followers lost 17 MHz of ota_ugf at typ, because its gate capacitance on lp and the lower follower current slowed the booster, and gave no gain back at the extremes. Pairs of 12/1.5, 18/1.5 and 24/2 um raised the lowest gain at ff_hot by 0.8 to 1.4 dB and cost 5 to 10 % of ota_ugf. A pair of 24/1 um at the old current raised ota_ugf to 313 MHz at typ and 264 MHz at ss_hot with the same gain, so it was kept. The wider level-shift followers (16/0.13 um) give the booster pair 0.1 V of drain margin at ff_hot, against 0.05 V before. The PMOS booster's tail was in triode at ff_hot (0.11 V), and a pair of 18/0.5 um at 32 uA cured that, with no change of the gain at the extremes.

**Where the gain at the extremes goes.** At ff_hot and the low end of the swing the NMOS cascode has 0.12 V across it and gm·ro of 4, and the sink's and the input device's output resistances give the folding node 1.2 kohm. A hand model from the printed gm and gds (ro of every stack device, booster gains from their pairs) follows the runs within 2 to 4 dB and shows the NMOS half of the low output as the limit. Doubling a booster's gain (pair length 1 to 2 um) moved the measured gain by only 1.4 dB, because the other output's halves then limit. An ideal 10.8 uA bias in place of the constant-gm generator's 16 uA at ff_hot raised the lowest gain by 2.3 dB, so the generator's 1.45-fold current at that corner is part of the loss.

**Input cascodes.** PMOS cascodes between the input pair and the folding nodes, with their gates on vss, take the short input devices' output resistance off the folding nodes. They raised the lowest gain by 1.1 dB at ss_hot and 0.5 dB at ff_hot and the loop's phase margin by 4 degrees, for 1 % of ota_ugf and no current.

**Longer sinks and slower boosters ring.** Sinks of 420/1 um (and their replica) and booster pairs of 45/1.25 um raised the lowest gain to 59.0 dB at ss_hot and 57.6 dB at ff_hot and ota_ugf to 280 MHz or more at every corner, with 80 degrees of loop margin, because the longer sinks keep the folding node's resistance up near the crossing. The residue bench on that OTA then gave 46.1 % at ss_cold and 12.8 % at ss_hot (`signoff sim signoff/couvra.toml residue --schematic`), with the residue ringing at a period of 2 to 3 ns through the whole amplify phase. The loop deck's own transient showed the same ringing after each slew, from the longer sinks alone and from the slower booster alone. A larger folding-node capacitance and a slower booster lower the booster's own loop margin, which the small-signal probe at the operating point does not see, and the booster leaves saturation after a slew with a ring. Both changes were taken back, and every OTA change is now checked on a transient of the large step as well as on the loop bench.

**Input cascodes load the summing nodes.** The input cascodes above added 20 fF to each summing node, which the loop runs of the cascodes had not shown because they looked at gain and ota_ugf at typ. The noise deck's summing-node parasitic on the schematic of commit d3b8e2a at typ was 126.6 fF, 116.2 fF with the reset's summing-node switch taken out of a copy, 96.2 fF with the OTA of commit d9e60d7 in its place, and 96.1 fF with only the cascodes shorted (copies of the noise deck under ngspice, outside the project). With them and the reset's plate switches on the next stage, the loop bench on that schematic gave ota_ugf 243.5 MHz at ss_hot and 243.6 MHz at ss_cold, under the 250 MHz row, and beta 0.371 at ff_hot and 0.368 at ff_cold (`signoff sim signoff/couvra.toml loop --schematic`, all five corners). The pair's drains now go straight to the folding nodes again. Without the cascodes and with the plate switches at half width, ota_ugf was 259.0 MHz (ss_cold) and 255.6 MHz (ss_hot), beta 0.415, and the lowest gain 1.1 dB lower at ss_hot (57.4 dB) and 0.4 dB lower at ff_hot (54.4 dB), on a schematic copy of the tree.

**Plate switches against the stage before.** The reset's plate switches sit on the plates that the stage before drives while it amplifies, so their junctions load its outputs. At half of their first width (14 and 10 um NMOS) the kick at ss_cold rose from 9.7 to 22.7 mV, over the 20 mV aim, and the residue error went from 1.033 to 1.028 % at ss_cold and from 0.575 to 0.543 % at ss_hot, while ota_ugf rose from 243.5 to 247.7 MHz at ss_hot (residue and loop benches on a schematic copy of commit d3b8e2a with the cascodes still in). They are now 0.7 of their first width (20 and 14 um NMOS, twice that in PMOS). On the extraction of commit a084d02 the kick at ss_cold is 31.0 mV, over the aim, because the drawn plates add wiring that the switches also have to empty; it is listed on signoff/pending (reset_kick).

**No slew enhancer.** The budget's enhancer (Slew) was tried on exploration copies of the loop and residue decks with the OTA of commit 8c42b8a, outside the project: detectors on the summing nodes, on the folding nodes and on the boosters' level-shifted inputs, current mirrors rectifying the detector's excess current, and a small comparator whose outputs switch current sources on. The detectors gave a few uA of excess current, which reached the mirrors' outputs only after the summing nodes had mostly closed; mirrors biased to act sooner carried current at balance and cost gain, and some variants lost the operating point. An ideal 2.5 ns pulse at the start of amplify, switching about 130 uA into each output and out of each folding node, took the residue error at ss_cold from 1.028 to 0.967 % only on the same exploration decks, which emptied stage 2's plates with ideal switches, because after the boost the output still has most of its linear settling to do. No enhancer is in the circuit, and it is listed on signoff/pending (slew_enhancer). The variants' decks are not in the project, and their individual figures are not given here.

**Loop deck's operating points at ff_cold.** On the redrawn MDAC's extraction, every operating point after the loop deck's transient failed gmin and source stepping at ff_cold, and ngspice's last resort, a pseudo-transient through the 1e12 H holds, returned outputs 0.68 V off the holds, which the deck's check voided (no figure at ff_cold). The deck now runs with gmin of 10 pS instead of 1 pS, under the 100 pS shunt that every node already has; a copy of the ff_cold deck then solved every level, with the level 0 gain at 65.7 dB.

**Loop deck too slow at ss_hot.** The loop run at ss_hot in signoff/couvra_mdac.toml had not ended after 20 minutes in `make signoff` on commit 44ae9bd, so loop_phase_margin had no figure there. Every operating point of the redrawn MDAC's extraction fails plain Newton and is found by gmin stepping, and the deck gave Newton 1,000 iterations before each. With `itl1=100` and the replica level shift (xs1r, xs2r) cut to one finger of the level shift it copies, at a quarter of its current and the same density, a copy of the ss_hot deck ended in 6.3 CPU minutes (4.6 at ss_cold, 2.3 at ff_cold) with the same figures, and `noopiter` gave 6.5 minutes. The bench is still over its 5 minutes at ss_hot and is listed on signoff/pending (loop_bench_time). The replica's 19.5 uA less at typ is about 0.02 mW a stage.

**Attempts at residue_error and ota_gain with the changed circuit.** Each row is one circuit, run with the residue and loop benches.

| Attempt | Circuit | residue_error ss_cold, ss_hot, ff_hot | ota_gain ss_hot, ff_hot (lowest over the swing) | Run |
|---|---|---|---|---|
| 1 | replica levels, input cascodes, 24/1 um booster pairs, the next stage's reset, output reset through both gaps | 1.033, 0.575, 0.430 % | 58.5, 54.9 dB | schematic, commit d3b8e2a (`signoff sim ... residue --schematic`, `... loop --schematic`) |
| 2 | as 1 with sinks of 420/1 um and booster pairs of 45/1.25 um, before the reset | 46.1 % at ss_cold, 12.8 % at ss_hot (ringing) | 59.0, 57.6 dB | schematic, commit 0d05e69 (Longer sinks and slower boosters ring) |
| 3 | as 1 without the input cascodes, plate switches at 0.7 width, drawn and extracted | 0.873, 0.590, 0.413 % | 57.4, 54.1 dB | extraction, commit a084d02 (`signoff sim signoff/couvra.toml residue --corner ss_cold,ss_hot,ff_hot`, `... loop`) |
| 3b | the OTA of attempt 1 with an ideal 2.5 ns boost of about 130 uA at the start of amplify (No slew enhancer) | 0.967 % at ss_cold against 1.028 % without the boost | not run | exploration copies outside the project |

Attempt 3 is the design. Its best figures and where they come from, on the extraction of commit a084d02:

- ss_cold, 0.873 %: the worst points are full scale, 3.1 to 4.4 mV off after any predecessor and still moving by up to 3.4 mV in the last nanosecond. Each amplify starts from a reset output, so full scale is a 0.25 V step per side. The rising side gets only its output branch, about 74 uA at ss_cold, where the constant-gm bias gives 0.6 of its typical current, into about 1.48 pF, or 0.05 V/ns; the step slews for about 4 to 5 ns of the 11.06 ns window, and the rest of the phase is about four time constants of 1/(2π·β·f_u) = 1/(2π × 0.404 × 265 MHz) = 1.49 ns. The last nanosecond's movement times that time constant, about 5 mV, matches the error. Meeting 0.4 % there needs about one more time constant, that is a rising slew of about 0.08 V/ns per side: half as much branch current again at ss_cold, which the constant-gm bias would also give at typ, where the converter is within 0.3 mW of its 10 mW row, or an enhancer that works.
- ss_hot, 0.590 %: full scale is 2.88 to 2.95 mV off whatever came before, still moving by 0.6 to 0.7 mV in the last nanosecond. About 1 mV of it is settling (0.7 mV times 1.52 ns), and about 1.7 mV is the gain: 1/(1 + Aβ) at 57.4 dB and β 0.404 is 0.33 % of the 0.5 V residue.
- ff_hot, 0.413 %: full scale is 1.95 to 2.07 mV off, moving by 0.3 mV at the end, so nearly all of it is gain: 54.1 dB at the extremes and 60.4 dB at zero, where 1/(1 + Aβ) is 0.51 and 0.25 % of the residue.
- ota_gain, 57.4 dB at ss_hot and 54.1 dB at ff_hot: at 1.08 V the outputs at ±0.245 V per side leave about 0.29 V to two stacked devices, and at ff_hot the constant-gm bias runs 1.45 times its typical current, so the cascode on the loaded side and the device under it sit near or under PSP's vdss (Output stack). The NMOS half of the low output limits (Where the gain at the extremes goes); an ideal typical-current bias gave 2.3 dB back at ff_hot, and every change of the folded cascode tried here (attempts 1 to 3 and the three attempts before the reset) stayed under 60 dB at ff_hot. Both rows stay on signoff/pending with these figures.

## Comparator, flash and ladder

**Decision bench always decided one way.** With 1 pF per tap, the ladder kick of about 5 mV against the 50 ohm signal source moved the threshold by over 1 mV. The time bench now feeds the threshold pair like the signal, and the taps have 8 pF.

**Hysteresis from the SR latch.** A NAND latch driven straight from the StrongARM's outputs loaded them by an amount that depended on the held state, which gave over 1.5 mV of hysteresis. The outputs now drive identical inverters only.

**Alternating decisions.** A q pull-up gated straight from a latch output formed its channel during the common-mode dip, and its capacitance then depended on q. It is now driven through two inverters, and the time bench repeats decisions and checks the held state.

**Slow latch at ss_cold.** L = 0.13 um latch NMOS were very slow at ss_cold (reverse short-channel effect) and were moved to L = 0.25 um. The decision time at 1 mV overdrive is still 0.633 ns at ss_cold and 0.580 ns at ss_hot against the 0.5 ns budget (0.355 ns at typ, 0.239 ns at ff_cold; `make comparator-time` on the working tree of 2026-12-21 on commit 8789b69). At ff_hot it is 0.352 ns (the same bench through `signoff sim build/couvra_comparator_time.toml comparator_time --corner ff_hot`, with the comparator and deck of commit 98750ca).

**Ladder kickback.** With 1 pF per tap and 15 comparators the error before a strobe was 3.4 mV. 8 pF per tap brings it to 1.0 mV at most (k5).

## Clock generator and bias

**Bias current too high.** The first constant-gm core ran at 24 uA with 0.15 V across the wide NMOS at ss_hot. The resistor went from 5.2 to 9.3 kohm and the PMOS were widened.

**Slow edges and long lead.** The first clock generator had 232 ps edges and a 0.61 to 0.78 ns lead at ss_cold. The drivers were enlarged and the delay line shortened.

**Gap spread.** A gap made only of gate delays spread by a factor of 2.35 between ss and ff and reached 0.83 ns at ss_cold. An RC (rppd and cap_cmim) in the feedback path re-centred it.

**Early phase rose first.** The late select gate had an extra drain load, so the early phase rose 3 to 6 ps before the late one. A matching always-off NMOS now loads the early gate.

**Mismatch on lead and skew.** Small delay inverters pushed the lead to 0.497 ns at ss_hot and the skew to 42 ps at ss_cold under mismatch. The delay line is now an RC line, the first stages are larger, and weak cross-coupled pairs align the complements.

**Start-up reference too low.** Holding the reference copy's start-up gate at vn turned the sense NMOS into a diode and the reference settled at 8.3 uA instead of 10.8 uA. It is now held at ground.

**The start-up fault is caught at ss_cold only.** With the start-up gate tied to its source, leakage still starts the core at typ, ss_hot and ff_cold (1.33 to 1.77 us), because the 4:1 NMOS ratio lets the zero-current state grow. At ss_cold it never starts.

**Reset phases.** The clock generator makes r1 in the gap with CLK high and r2 in the gap with CLK low, with complements r1b and r2b, each through a driver like a phase's. A reset starts two gates after the other phase's select gate turns to fall (a NAND of that gate with a copy of the clock, then a NOR), runs for an RC of 4.4 kohm and 25 fF plus a few gates, and the phase that follows waits five small inverters after its end, which covers the three inverters of the MDAC's local copy. The reset lengthens the gap, which is now 0.43 ns at ff_cold and up to 0.93 ns at ss_cold against the 0.3 to 0.8 ns of the plan, while the amplify window stays 11.06 ns at ss_cold.

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz clock |
| p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb | output | phases and their early copies, as before |
| r1, r1b | output | reset of the stages that sample in p1 (odd stages and the dummy load), high in the gap with CLK high |
| r2, r2b | output | reset of the stages that sample in p2 (even stages), high in the gap with CLK low |
| vdd, vss | supply | |

**Reset in series with the phase drivers.** The first reset generator took p2's pin to start r1 and r1's pin to release p1, so two driver chains ran one after the other in the gap. The gap grew to 0.64 ns at ff_cold and 1.47 ns at ss_cold, and the amplify window fell below 11 ns. Both ends of the reset are now timed from the select gates, and the drivers run side by side.

**Reset lost on its complement.** With the reset started by a three-input NAND on p2's select gate and its timer started by a second gate, the slow fall of the NAND shortened the reset at the hot corners, to 57 ps at ff_hot, and at ss_cold r1b never reached its low rail, so the MDAC's copy never switched. The pass-gate side of the driver also ate a narrow pulse from a weak select gate (r1b low for 65 ps where r1 was high for 155 ps at ff_hot). The timer and the reset now start from the same node, and the select gate is a NOR that is strong both ways.

**Window lost to the clock buffers.** The reset gates first hung on clkb and clkd, which also time the sampling edges. p1e falls one inverter after CLK and p2e two, and the extra load widened that difference to windows of 11.12 ns (odd stages) and 10.83 ns (even stages) at ss_cold. The reset gates now take clkx and clky, a pair of small inverters of their own, and clkd's inverter is twice its former size.

**Lead over 0.5 ns.** The reset's NAND on each select gate slows the late phase, and the lead reached 0.509 ns at ss_cold. The lead resistor went from 10.5 to 9.5 um of rppd (5.0 kohm), which leaves 0.217 ns at ff_cold and 0.488 ns at ss_cold. Mismatch once pushed the lead to 0.497 ns at ss_hot (Mismatch on lead and skew), so it may pass 0.5 ns at ss_cold under mismatch; no mismatch run was made.

**Clock bench run time.** With an MDAC and a dummy load of each parity the bench took 4.4 CPU minutes at ff_cold, because its 5 ps step sets the largest time step. A 20 ps largest step and 76 ns instead of 100 ns gave the same figures within 0.3 ps in 1.3 to 1.7 CPU minutes a corner.

## Offset, noise and flash benches

**Noise referred without the summing-node parasitic.** The sampling term was the noise of the voltage across Cs + Cf alone (118.8 uV at typ), but the charge held on each summing node is (Cs + Cf)(vb - vs) - Cp·vs, so the input sees the array voltage less Cp/(Cs + Cf) of the summing-node voltage (review case D6). The noise deck now runs .noise on the array voltage, on the summing-node voltage and on their difference, which gives their correlation, and takes Cp as the capacitance of each summing node at 10 MHz while sampling, driven apart by a pair of current probes, less eight times that of a lone cap_cmim unit measured the same way. meas.noise refers the terms, and tests/test_noise.py checks it against 2kT(Cs + Cf + Cp)/(Cs + Cf)² on an ideal network. On the schematic of commit 80da599 (`signoff sim signoff/couvra.toml noise --corner CORNER`, each corner), Cp came out 96 to 98 fF per side, about 10 fF of it the top-plate switches' channels, which are gone once they open. The sampling term at typ rose from 118.8 to 147.9 uV and input_uv from 218.8 to 235.9 uV (271.3 uV at ss_hot, 236.1 uV at ss_cold, 229.6 uV at ff_cold).

**Noise deck run time.** With three sampling runs instead of one the deck took 5.7 CPU minutes at typ. Each of its seven operating points failed 1,000 plain Newton iterations and both gmin-stepping methods before source stepping found it, about 50 s each. The deck now goes to source stepping after 100 iterations (`itl1=100 gminsteps=0`), which finds the same node voltages in 4 s, and the bench takes 0.8 to 1.9 CPU minutes a corner with unchanged figures (input_uv 235.867 uV at typ both ways).

**Flash thresholds set by the kickback on their source.** A first flash deck fed the three flash comparators from a 50 ohm source, as the offset bench feeds its comparator. Its outer thresholds came out 25.9 mV outside ±Vref/2 at typ, the middle one 0.2 mV off. With stiff sources on both pairs the same comparator switched between +0.25 and +0.26 V. When the tail turns on, the gates of the conducting input devices are pulled down, by 25 mV on a 50 ohm source shared by five comparators against 8 mV on the ladder's 8 pF taps, so the signal pair loses part of its difference and the outer thresholds move outward. In the converter the stage 6 output itself sags by 20 to 40 mV at the flash strobe (loop deck at typ, residue -0.48 V), so neither source stands for it. The flash deck now drives the flash from stage 6 with its dummy sampling network, ramps the residue through a window about each threshold, and reads the residue just before each strobe beside each decision. A window of ±40 mV about ±Vref/2 was too narrow: the outer comparators decided low over all of it. The offset bench still feeds the stage comparator from 50 ohm, so its threshold error without mismatch includes part of this effect at the smaller ±62.5 mV per side.

## Recorded runs outside CI

**Mismatch (review case S1).** The residue bench and the adc bench were each run once at typ with the kit's mismatch libraries for MOS, resistors and capacitors and `.option seed=7`, as copies of the run decks that `signoff sim` wrote (raw ngspice, outside CI). The residue error rose from 0.450 % to 0.800 %: every point moved by about +1.5 mV, the offset of the stage, and the errors proportional to D stayed. The whole converter with mismatch gave 49.5 dB SNDR, 57.9 dB SFDR and 8.79 mW (bias_ratio 0.996), against 47.3 dB without mismatch, so this draw shows no sign of outputs driven to the rails while stages sample.

**Residue corners, first CMFB.** With the first CMFB (refresh while sampling, ib-diode reference), the residue bench at each corner gave 0.450 % (typ), 0.577 % (ss_hot), 0.585 % (ff_cold) and 2.38 % (ss_cold). At ss_cold the input at -0.49 V gave an 11.9 mV error, because stage 1 runs out of output headroom at negative full scale. The same corner gives the 37.9 dB SNDR of the adc bench, with output errors of up to 6 LSB for inputs near negative full scale.

**Flash thresholds for the model (review case D4).** benches/flash_threshold.sp, run once a corner outside CI by `signoff sim build/b/work.toml flash_threshold --corner CORNER`, where build/b/work.toml is a copy of signoff/couvra.toml with one more bench entry (name flash_threshold, that deck, 40 minutes). It ran on the working tree of 2026-12-21 with the drawn MDAC and the OTA whose input pair is 61.6 um wide (spice/couvra_ota.sp at blob d280e01). The figures are threshold errors at the stage 6 output, differential, against ±Vref/2 read from the ladder at each strobe and against 0. Each lies halfway between the highest residue that gave a low decision and the lowest that gave a high one, 4.1 mV apart for the outer comparators and 5.4 mV for the middle one.

| Corner | High, +Vref/2 (mV) | Middle, 0 (mV) | Low, -Vref/2 (mV) | Stage 6 output common mode from k3 (mV) | CPU minutes |
|---|---|---|---|---|---|
| typ | +47.1 | -0.15 | -47.4 | -3.9 | 12.0 |
| ss_hot | +46.6 | -0.12 | -46.8 | -4.7 | 11.9 |
| ss_cold | +55.0 | -0.14 | -59.3 | -3.4 | 11.3 |
| ff_cold | +51.4 | -0.16 | -51.6 | -4.2 | 11.0 |

The same deck on the schematic MDAC with an earlier OTA (blob e070080) gave +47.3, +42.7, +59.7 and +51.6 mV for the high comparator at the same corners, within 5 mV of these.

**Output common mode for the offset bench (review case D4).** `signoff sim signoff/couvra.toml loop --corner typ --at temp=0,27,100` on commit 6f783f7 (drawn MDAC). The offset bench takes the stage 1 values.

| Temperature | Stage 1 from k3 (mV) | Last stage from k3 (mV) |
|---|---|---|
| 0 C | -0.74 | -1.72 |
| 27 C | -1.66 | -2.66 |
| 100 C | -5.56 | -6.67 |

**Crossing runs (doc/crossings.md).** `python3 -m tools.crossings` (make crossings) ran on a clean worktree of commit 9dad2cf, whose circuits and benches are those of later commits. Its first loop run, started niced beside a clean-clone CI run of 24 simulations, got too little of the cores and stopped at the loop bench's 20-minute limit at all six corners, still in the operating point's gmin stepping; run again alone (`--benches loop --jobs 8`), the six corners took 219 s of wall time. So the crossing runs are made on an idle machine. Two rows miss at the crossing corners, both already on signoff/pending from ss_hot and ss_cold: at ff, 1.08 V and 100 C, ota_gain is 59.8 dB at zero and 49.7 to 50.2 dB at both residue extremes, and residue_error is 0.502 %; at ss_hot with best-case passives, 59.6 dB at zero, 55.7 dB at the extremes and 0.443 %. The gain falls by about 10 dB from zero to the extremes at the fast hot corner against 4 dB at ss_hot, at the same 1.08 V supply, and does not fall at 1.32 V (ss at 0 C: 66.0 and 65.3 dB); this points to the output stack's headroom at the low supply (review case D2), which was not analysed further here.

**Reset of the next stage (review cases E2, S1, S2, M2).** Runs on the schematic of commit 5b73742, from a copy of signoff/couvra.toml without the drawn MDAC's [[cell]] entry, as `make schematic-results` writes it (build/couvra_schematic.toml), one bench and corner at a time: `signoff sim build/couvra_schematic.toml clock --corner CORNER`. The clock bench reads the clearances on the gates of an MDAC of each parity, D = +1, with 0.6 pF on every phase and reset line. Width is the shorter of rsl's high time and rsbl's low time. The on-edge clearance runs from the last of pal, pabl and the four DAC gates that D = +1 drives to the first reset gate, and the off-edge clearance from the last reset gate to the first of psl, psbl and the pse pin, all at half the supply. The window runs from an amplify phase's rise to the next stage's early phase's fall, the shorter of the two parities.

| Corner | Reset width (ns) | On-edge clearance (ns) | Off-edge clearance (ns) | Gap (ns) | Lead (ns) | Amplify window (ns) | Held sample, change (mV) | Clock power (mW) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.255 | 0.069 | 0.064 | 0.601 to 0.614 | 0.309 to 0.316 | 11.556 | 0.16 of 209 | 0.751 | 93 |
| ss_hot | 0.345 | 0.106 | 0.105 | 0.895 to 0.917 | 0.453 to 0.466 | 11.094 | 0.10 of 207 | 0.630 | 78 |
| ss_cold | 0.358 | 0.106 | 0.105 | 0.904 to 0.934 | 0.475 to 0.488 | 11.057 | 0.10 of 207 | 0.629 | 91 |
| ff_cold | 0.199 | 0.049 | 0.040 | 0.434 to 0.438 | 0.217 to 0.222 | 11.828 | 0.22 of 210 | 0.883 | 85 |
| ff_hot | 0.233 | 0.072 | 0.065 | 0.589 to 0.591 | 0.271 to 0.279 | 11.609 | 0.17 of 209 | 0.593 | 102 |

Before the reset (commit 6f6ae4c, the same bench without the MDACs and loads) the gap was 0.34 ns at ff_cold and 0.74 ns at ss_cold, and the clock generator drew 0.475 mW at typ with eight loaded lines instead of twelve.

The held sample is checked in the clock bench, by a dummy load of each parity that samples +0.2 V and holds it through the gap after sampling, in which the other parity's reset runs. Its array charge over its capacitance is read where its bottom plates open and again where the other parity's sampling phase rises, and the bench prints the sample (hold_mv) and the larger change (hold_change_mv). The load has no amplifier, so only a switch can move the charge. With the odd load's reset wired to r2 instead of r1 (a copy of the bench under ngspice at typ) the sample fell from 209 mV to 0.6 mV, a change of 208.6 mV.

The residue bench (`signoff sim build/couvra_schematic.toml residue --corner CORNER`) gave the figures below; the kick is the worst over the 43 measured samples. The loop bench at typ gave 79.8 degrees, 62.4 dB, 287 MHz (300 MHz before), 82.2 degrees of CMFB margin and beta 0.402; ota_ugf fell because the plate switches load stage 1's outputs through stage 2. At ss_cold it gave 237 MHz against 248 MHz before (`signoff sim build/couvra_schematic.toml loop --corner ss_cold`, 77.1 degrees, 63.6 dB), further under the 250 MHz row, which the extraction had met at 253 MHz; the amplifier change under way has to carry about 0.11 pF more on each output.

| Corner | Residue error, with the reset | Before (commit 6f6ae4c) | Kick, with the reset | Before | Settling in the last ns | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | 0.781 % | 1.515 % | 9.6 mV | 264 mV | 3.1 mV | 647 |
| typ | 0.179 % | 0.193 % | 1.0 mV | | 0.93 mV | 565 |

At ss_cold the largest errors are now at +-0.5 V (-3.6 to +3.9 mV), where the residue still slews at the end of amplify. +0.5 V after -0.5 V is off by -3.57 mV and after +0.4 V by -2.81 mV, against -4.95 and -1.93 mV before, so the predecessor now moves a full-scale point by 0.8 mV instead of 3.0 mV.

## Run time

The 10-cycle probe of the whole converter at ss_cold took 3.3 CPU minutes, including an operating point of about 1 minute. The first full adc runs, on gear with xtrtol=7, took 20.6 to 21.2 CPU minutes at each corner; README, Run time, has the current minutes. The first loop bench took about 15 to 22 CPU minutes per corner, in three transients with stiff holds and ten ac sweeps. It now runs one transient of 10 cycles, all four Tian probes in two ac sweeps with the operating point kept between them (`option noopac`), KLU and trapezoidal integration (the same figures as gear in 20 % less time). Trapezoidal integration made the whole-converter runs 28 % shorter (16 instead of 22.5 minutes at typ and ss_cold, SNDR within 0.2 dB of gear), but it stopped some of them (see Whole converter, timestep too small). They now run gear with xtrtol=20, which on a 12-cycle probe at typ took 126 CPU s against 220 s with xtrtol=7 and 170 s with trapezoidal integration, and gave the same SNDR at typ as xtrtol=7 (47.83 dB, `signoff sim ... adc`). On the extracted MDAC they run trapezoidal integration at xtrtol=7 (Whole converter, timestep too small on the extracted MDAC). The noise deck checks the rppd noise over one decade instead of eight, and the offset search stops at 0.5 mV instead of 0.1 mV.

**Residue and noise benches shortened.** The residue bench at typ took 10 CPU minutes with gear at reltol 1e-4. Trapezoidal integration took 6.2 minutes and gave point errors within 0.04 mV of its own run at reltol 3e-5 (0.507 % and 0.502 %), while gear's point errors differed from those by up to 0.3 mV at 1e-4 and 0.14 mV at 2e-5, with a smaller worst error (0.447 % and 0.484 %): gear damps the residue's ringing after each step (review case D9). The bench now runs trapezoidal integration at 1e-4, so its figure rose with the accuracy, not with the circuit. The noise deck's transient only sets the held levels, and trapezoidal integration at the default reltol took 2.9 instead of 5.2 CPU minutes at typ with input_uv 218.812 against 218.807 uV, and the same figures to 0.02 uV at every corner (`signoff sim ... noise`). The residue bench is still over the 5-minute aim.

**Extracted MDAC in the converter's benches.** Magic writes each finger of the drawn MDAC as a one-finger device, 547 against the schematic's 160 transistors. In the clean-clone CI run of commit 6f783f7 the whole-converter runs on that netlist had used 30 CPU minutes at 50 minutes of wall time without ending, against 16 minutes on the schematic, and the run was stopped. tools/merge_fingers.py merges parallel fingers back into one device with the summed width, ng set to the finger count and the junction areas and perimeters summed on each net, and keeps every capacitor, and signoff/couvra.toml simulates that netlist (`extracted`). The residue bench at typ then took 10.1 CPU minutes against 9.6 on the schematic, while Magic's own netlist had not finished at 11.5 (raw ngspice on copies of the deck, working tree of 21 Dec). The kit's PSP model gives twelve one-finger devices of 10 um 24 % more gate capacitance than one device of 120 um with ng=12 (xm7 at typ, 85 against 68 fF of gate at 100 MHz), so the merged netlist also models the drawn transistors as the schematic does: ota_ugf at typ is 281 MHz on it and 256 MHz on Magic's netlist (loop deck). signoff/couvra_mdac.toml first kept Magic's own netlist for its loop row; its four loop runs then took 11 to 14 wall minutes each in the clean-clone CI run of commit 6f783f7, with more runs than cores, against 3.2 CPU minutes for the loop bench at typ on the merged netlist (raw ngspice on a copy of the deck), so it now simulates the merged netlist too.

## Residue bench and set-up

**Error that followed the decision.** The residue bench at typ gave errors that differed by about 1.9 mV between D = -1, 0 and +1 at equal residue (0.507 %, `signoff sim signoff/couvra.toml residue --corner typ`, working tree of 2026-12-21 with the MDAC and OTA of commit 80da599, as for every run in this section). Copies of that run's deck were run under ngspice outside CI with stage 1's DAC plates, summing nodes, outputs, references and OTA nodes saved, and the residue was split into the error of the plates, of the flip switches, of the summing nodes and of the held charge. The cause was the measurement, not the MDAC. At stage 2's sampling instant REFN drops by 1.69 mV (REFP by 0.03 mV), because stage 2's top-plate switches return their charge through vcmi, which is REFN. The bench read Vref there, so the ideal residue 2Vin - D·Vref was off by 1.62 mV times D. A short run with stage 2's vcmi on its own 10 ohm copy of REFN moved the drop to that copy (1.71 mV) and left 0.05 mV on REFN. The bench also read Vin at the pins during stage 1's own sampling edge, which pulls them down by 3.8 mV in common mode and moves the difference by up to 0.46 mV. A run with the decisions forced from sources and stage 1's comparators on their own copy of the input changed no error by more than 0.1 mV, so the comparators' kickback and outputs play no part.

The bench now reads Vin at the source, Vref half a nanosecond before stage 2's sampling instant, and the residue and the decision where stage 2's early phase falls through 75 % of its swing, the level at which its top-plate switch opens (as for stage 1's sample). On the same run the errors at equal residue then agree within 0.18 mV over the three decisions (table, with D = 0 interpolated between its neighbouring inputs), and the worst error is 0.280 % instead of 0.507 %. The bench with its new sequence gives 0.297 % at typ. The kick itself stays in the figure, because stage 1's plates on REFN follow part of it before stage 2 samples (0.41 mV times D at typ).

| Residue | D = +1 | D = 0 | D = -1 |
|---|---|---|---|
| -0.1 V, Vin and Vref read as before (mV) | +0.79 | -0.10 | -1.06 |
| -0.1 V, as now (mV) | +0.20 | +0.07 | +0.02 |
| +0.1 V, as before (mV) | +1.95 | +0.97 | +0.09 |
| +0.1 V, as now (mV) | +0.80 | +0.78 | +0.72 |

**Stage 1's thresholds.** Stage 1's comparators decide at about ±0.1375 V at typ instead of ±0.125 V. Inputs of ±0.135 V gave D = 0 and ±0.14 V gave D = ±1, so the former threshold points at ±0.122 and ±0.128 V were both inside the D = 0 range. The bench now places them at ±0.115 and ±0.155 V.

**Maximum step.** The residue still rings at the end of amplify, so the maximum time step sets the accuracy of the residue bench, not the relative tolerance. On a 21-cycle copy of the deck at typ, point errors with trapezoidal integration, reltol 1e-4 and a 500 ps maximum step lay up to 0.20 mV from a run at reltol 2e-5 and 125 ps, and the settling figure up to 0.39 mV. A 250 ps maximum step brings both to 0.06 and 0.14 mV for 3 % more Newton iterations. A 1 ns step (0.33 mV off) and reltol 2e-4 (0.25 mV off at 500 ps, 0.12 mV at 250 ps) were faster but coarser.

**Run time.** Every one of the 16 inputs needs a sample with an extreme residue before it, and an extreme residue comes only from a full-scale input, so the sequence cannot be shorter than 16 such samples and two of each other input, 44 samples in all. With five cycles of CMFB start-up the deck runs 49 cycles, and it took 7.0 CPU minutes at typ and 8.5 at ss_cold (`signoff sim`, with four to six other ngspice runs on the machine), over the 5 minutes allowed a bench. About 350 of the 420 time points of a cycle fall in the 2 ns after each clock edge, so the cost goes with the number of cycles. Tolerances do not move it much. A 1 ns maximum step removed 2 % of the time points, abstol of 100 pA with vntol of 10 uV 4 % of the Newton iterations, and 25 Newton iterations a point left the same steps rejected.

**Memory through stage 2's capacitors.** With opposite extremes before them, the full-scale points show what the former sequence hid. When stage 1 starts to amplify, stage 2 starts to sample, and its bottom plates still hold its last DAC levels and its last residue. In a short copy of the deck at typ both were at +0.50 V after +0.5 V, and stage 1's output was thrown to +181 mV 1 ns into amplifying -0.5 V, against -155 mV after -0.4 V. The residue then still moves by up to 1.5 mV in the last nanosecond at typ (review case D9), so the previous sample counts at the sampling instant. At typ -0.5 V gave +0.10 mV after +0.5 V and +1.06 to +1.49 mV after any other input, and +0.5 V gave +0.55 mV after -0.5 V and -0.18 to -0.63 mV after any other.

At ss_cold the same sequence gave 2.38 % (`signoff sim signoff/couvra.toml residue --corner ss_cold`). -0.5 V gave -11.9 mV after +0.5 V and +5.5 to +8.3 mV after any other input, +0.5 V gave -2.0 mV after -0.5 V and -5.0 to -7.7 mV after any other, and the residue still moved by up to 16.4 mV in the last nanosecond. The former bench measured ±0.49 V after mild predecessors and gave 0.598 % there. Full scale is now ±0.5 V, which is also the only input whose residue is an extreme, and both the output swing at full scale and the 1 V excursion after an opposite extreme cost accuracy at ss_cold.

**Dummy load without the amplify switches.** couvra_load had the MDAC's buffers, capacitors, sampling and top-plate switches, but not the flip switches and DAC switches, whose junctions also sit on the plates while the MDAC samples. They are now in it, held off, and tests/test_load.py fails when any device of the MDAC on the sampling network differs from the load's in name, nodes or size. The load leaves out the OTA, whose input gates sit on summing nodes that the top-plate switches hold, and the output reset, whose gates are its only tie to the sampling-phase buffer.

**Python packages on a fresh machine.** `make deps` ran `pip install` with the system's python3. On Debian's Python that stops with "externally-managed-environment" (PEP 668), so `make adc` could only work where another Python came first on the path. The Makefile now makes a venv in build/venv that sees the system's packages, installs requirements.txt into it, imports each listed package, and puts the venv first on the path, so that the benches' post scripts use it too. Where the Python lacks ensurepip, the venv is made without pip and borrows the system's. `.ci/run` installs python3-pip and python3-venv with apt and reaches the same list through `make test`. Each of these passed in a fresh clone with an empty HOME: `make deps BASE_PYTHON=/usr/bin/python3` (Debian's 3.13, 14 s), the same through a stand-in that refuses ensurepip, `make pytest` with the default python3, and `make adc`, which installed and built before its simulation started and was then stopped.

## Layout

The first-stage MDAC is drawn by a klayout.db script (`make layout`) from the kit's PCells. Devices stand in rows and reach Metal4 tracks, one a net, in the channels above and below them through Metal3 stubs, and Metal5 trunks, 2 um apart and mirrored for the two halves, join the tracks of a net. Sizes are read from the schematic by instance name, while the connections are written in the script, so that LVS compares two independent descriptions. The 16 signal units sit in the middle of a 6 by 6 array of 5.72 um units at 9 um pitch with every group of each side centred on the array, inside a ring of dummy units tied to vss. TopMetal2 stripes take the top plates of each row of units, and two spines over the dummy columns carry the summing nodes to the input pair, which is split ABBA like the folding sinks. Its picture for the datasheet is drawn by `make layout-png`.

The figures below come from `signoff run` of a copy of the drawn MDAC's configuration whose schematic has no estimated wire loads, which LVS refuses as ideal elements (working tree of 2026-12-21). DRC found no violation, LVS matched 182 devices and 23 ports, the planted Cs-on-Cf fault failed LVS, and the block is 89.3 by 311.0 um (27,760 um2) with 1,719 fF of extracted wiring.

| Corner | Loop phase margin, extracted (deg) | Output common mode from k3 (mV) |
|---|---|---|
| typ | 77.99 | 6.56 |
| ss_hot | 75.08 | 7.56 |
| ss_cold | 74.57 | 9.63 |
| ff_cold | 77.62 | 3.43 |

| Node | Extracted wiring (fF) | Estimate in the schematic (fF) |
|---|---|---|
| sump, sumn | 34.9, 34.3, of which 9.0 between them | 6 |
| outp, outn | 49.6, 54.8 | 15 |
| cfp, cfn | 64.2, 62.4 | 10 |
| cap, can, cbp, cbn | 45.1, 45.5, 43.4, 49.0 | 5 |

**A PCell that never returned.** The script read a bare ng=1 as a length in metres and asked the kit's nmos PCell for a million fingers. Only w and l are scaled now.

**No room for stubs.** One-finger devices had buses too short for a drain and a source stub side by side, and stubs from both sides of a channel met in it. Buses and gate bars are now at least 1.3 um long, each channel groups the tracks reached from one side, and the stubs with the least room are drawn first.

**Metal3 and Metal4 spacing.** The first GDS had 166 M3.b, 33 M4.b, 4 V3.a and 3 V3.b errors, from via pads wider than the stubs and tracks and from stubs of one net side by side with their Via3 cuts merging. Pads are left out where a stub or track covers the cut, and stubs of one net share a line or keep their spacing.

**pSD gaps.** Neighbouring pmos parts 0.6 um apart left 0.24 um gaps in pSD (23 pSD.b errors), which are now filled.

**Output common mode of the extraction.** The first extracted loop run ended amplify 10.5 mV above k3 at typ, over the bench's 10 mV check, against 3.8 mV for the schematic without wire loads. Mirrored trunks and the folding nodes' devices in neighbouring rows gave 9.7 mV, and a copy of that netlist gave 6.1 mV without the capacitance of cmc, cmg and the refresh plates, so the CMFB row was mirrored and the trunks moved apart, which gave 6.9 mV. The margin left at ss_cold is 0.4 mV.

**Loop row not judged on the extraction.** With the comparator, clock generator, ladder, bias and load listed as cells without a layout, signoff reported the row as not measured on the layout. Only the MDAC is listed now, and the other blocks come into the loop deck as plain schematics through the simulator's include list.

**Fault build refused.** The OTA gained a boosted pmos cascode while the script was written, and the script stops on a schematic device that it does not place, so the planted fault's rebuild failed. The new devices have rows and connections in the script now. A device added to the schematic always needs them, and a new size never does.

**Two layout builds at once.** In the clean-clone CI run of commit 9dad2cf the cmfb_sign fault's build stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'", so the fault counted as not caught and the run ended SIGNOFF FAIL. The cf_three_units fault rebuilt the layout at the same moment, and the library writes and deletes its preprocessed modules under fixed names in the temporary folder. The script now gives each run a temporary folder of its own; three runs started together then wrote the same 182-device cell.

## Correction logic

The logic bench (`signoff sim signoff/couvra.toml logic`, tb/couvra_logic_tb.sv) runs five copies of the real-number model, each driving its own copy of the correction RTL in Icarus. Every copy compares DOUT with the floor of the input's position among the 256 codes, on the fifth rising edge after the falling edge on which stage 1 holds the sample. Each runs a ramp of 2,048 samples over ±0.5 V, an eighth of a code apart and never on a code edge, and a 1,024-sample sine of 13 cycles at 0.49 V. The first four differ only in their stage thresholds (tests/cases/logic_offsets_*.txt), and the fifth clocks its correction RTL 0.1 ns after the model's strobes. Gain, DAC step, flash thresholds and noise stay ideal, so that every code has one right value, and every comparator output is unknown for the model's default decision time of 0.633 ns after its strobe.

| Copy | Stage comparator offsets | Failed samples |
|---|---|---|
| ideal | none | 0 of 3,072 |
| typical offsets | -38 to +40 mV, mixed | 0 of 3,072 |
| edge offsets a | ±120 mV on every comparator, signs mixed within and between stages | 0 of 3,072 |
| edge offsets b | the signs of edge offsets a reversed | 0 of 3,072 |
| late logic clock | none, correction RTL clocked 0.1 ns after the strobes | 0 of 3,072 |

The ideal copy also runs the worked case. The codes 01 from every stage and 10 from the flash, forced into the RTL, give 10000000. The model gives the same codes and 10000000 at +1/4 code, and flash 01 with 01111111 at -1/4 code. The reset test drives the RTL with unknown inputs, asserts rst_n with the clock running, changes to random inputs after every edge, releases rst_n between edges, and marks every DOUT bit that is x or z at any check from two cycles into reset to 16 cycles after release. The bench prints failures (failed samples and worked-case checks plus the marked bits) and unknown_outputs. On commit 9bee2e0 both were 0, in 3.1 CPU s.

Copies of the RTL and of the parameter files, each run with the same bench, show that the checks can fail.

| Change | failures | unknown_outputs |
|---|---|---|
| stage 2 weighted as stage 3 (tests/faults/logic_stage2_weight.patch) | 9,554 | 0 |
| stage 6's code registered on the rising edge straight from its comparators (s6 from code[6] in place of the falling-edge register) | 3,072 | 0 |
| one more register after the add | 5,016 | 8 |
| flash code built from t2 in place of t0 | 9,228 | 0 |
| dout, s5 or the third falling-edge register left out of the reset | 8 | 8 |
| edge offsets a at ±124.9 mV | 0 | 0 |
| edge offsets a at ±125.1 mV | 3 | 0 |
| edge offsets a at ±130 mV | 135 | 0 |
| edge offsets a at ±140 mV | 376 | 0 |

Redundancy therefore absorbs stage offsets up to Vref/4, and the bench sees one 0.1 mV beyond it. The first two rows ran on patched copies of commit 9bee2e0 (`signoff sim signoff/couvra.toml logic` there), and the others on the four-copy bench before the decision time was added. With four copies the planted fault gave 7,494, and `make -B rtl` still built the adc bench's co-simulation.

**Parameter not handed on to the model.** Icarus 13 stops with "Unable to bind variable" when a module passes one of its own parameters to a string parameter of an instance, here the model's PARAM_FILE. The bench's top module sets each model's file with defparam.

**Crash on a queue argument.** vvp stopped with a segmentation fault when a task took a queue of reals as its argument. The samples are now held in a queue of the bench module.

**Zero input on the transition.** The model's comparators decide on "greater than", so exactly 0 V leaves the flash's middle comparator low and gives 01111111, one code below the worked case. Zero is DOUT's 127/128 transition, so the model's half of the worked case is run a quarter code either side of it.

**Capture edge not seen.** A copy that took stage 6's codes on the rising edge instead of the falling one passed, first with comparators that switched exactly on their strobe edge and again, with 0 failures on a patched copy of commit d6d935e, once they were unknown for their decision time. A register clocked by the strobing edge reads the previous decision, which holds until the new one arrives a decision time later, so it passes on the same decision as the falling-edge register for any decision time under half a period. Such a register depends on the comparators' delay for its hold time. The fifth copy clocks the correction RTL 0.1 ns after the strobes, within every measured decision time, so that it reads the code while the code is unknown, and that copy failed all 3,072 samples. The correct RTL passed with the clock 1, 6.25, 11.5 and 12 ns late, and the wrong-edge copy failed 871 samples at each of those lags, where it takes the next decision (copies of the bench with the lag changed, outside the repository).

### Stock flow

`make flow` (into build/flow) and the flow bench (`signoff sim signoff/couvra.toml flow`) run flow/run.sh. It takes rtl/couvra_correction.sv through the kit's stock ORFS flow for ihp-sg13g2 with Yosys' slang front end, 40 % core utilization, both Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C) loaded for repair with a 0.1 ns hold margin, clock-tree clusters of 8 for the Liberty fanout limit, plain fillers and two threads. flow/constraint.sdc sets the 25 ns clock, the comparators' codes a quarter period after the edge that strobes them (falling for odd stages and the flash, rising for even stages), a quarter period on rst_n and dout, and a 5 % derate (0.95 early, 1.05 late). flow/slack.tcl then times the final database with its extracted parasitics at each corner alone, and meas.flow prints the worst of the two and the detailed route's violation count.

| Result | Value |
|---|---|
| cells after synthesis | 104, of which 46 sg13g2_dfrbpq_1 |
| die, core | 119.8 by 119.8 um, 84.5 by 83.2 um |
| setup slack, slow, fast | 5.700 ns (rst_n recovery at the falling-edge registers), 6.046 ns |
| hold slack, slow, fast | 0.270 ns, 0.114 ns (between two registers of stage 1's chain) |
| detailed route violations | 0 (29 and 4 after the first two iterations) |
| run time | 2.5 to 2.9 CPU minutes, 1.7 to 1.9 wall minutes |

Five runs on the working tree of 2026-12-21 (flow/run.sh, `make flow` and the flow bench three times) gave these same slacks. The run times are those of four of them, taken under `nice -n 19` beside other jobs. Without the derate the worst slacks were 5.743 and 0.127 ns.

## Model

The real-number model (model/couvra_pipeline.sv) holds each stage's input when the stage's sampling phase ends, decides against the stage's two thresholds, and forms the residue gain·Vin - D·Vdac + Vos for the decision D = hi + lo - 1, with the stage's sampled noise added to the held input from a seeded normal generator. Stages 1, 3 and 5 and the flash act as CLK falls and stages 2, 4 and 6 as it rises, so the unchanged correction RTL gives DOUT with the latency of the transistor converter. Every comparator output is unknown (x) from its strobe edge until the decision time has passed (DECISION_TIME, 0.633 ns unless set), and then takes the decision. The hi and lo comparators and the DAC select gates of the transistor stage give the same D. The model bench (`signoff sim signoff/couvra.toml model --corner CORNER`, model/bench.py) measures the parameters at the corner and then runs the model with the RTL in Icarus.

| Parameters | Source at the corner |
|---|---|
| gain, Vdac, Vos of stage 1 for each decision | stage 1 with stage 2 and a sampling network as load (benches/model_residue.sp), nine inputs after four cycles at zero, three for each decision, read as the residue bench reads them, a line fitted for each decision (meas/stagefit.py); Vos is the line's value at zero for D = 0 and is shared, so the other lines give the DAC steps |
| gain, Vdac, Vos of stages 2 to 6 | stage 2 in the position of stages 2 to 6 (benches/model_residue_stage2.sp), with stage 3 and a sampling network as load, its input at k3 (0.5375 V) through 770 ohm per side, which is stage 1's closed-loop output resistance 1/(beta·gm) in amplify at typ; the same nine inputs, reading and fit as for stage 1 |
| thresholds of the 15 comparators | each comparator alone in its converter position (benches/model_comparators.sp), stage 1 at the 0.6 V input common mode, stages 2 to 6 and the flash at the output common mode of the stage 1 run, all fifteen bisected at once to 0.25 mV; once with nominal devices and once with the kit's MOS mismatch sections and the header's fixed seed, whose thresholds go into the model |
| sampled noise | top-plate kT/C, 2kT(Cs + Cf + Cp)/(Cs + Cf)^2, with the array from its units (unit capacitance from a charged unit in the threshold deck) and Cp from the netlist's capacitors on the summing node; an estimate that leaves out the devices' own capacitance |
| decision time | a fixed figure for each corner, the comparator's decision time at 1 mV overdrive from `make comparator-time` (Comparator, flash and ladder) |

The decision time is not measured by the bench, because no code of the model changes while it stays under half a clock period, and the deck would add about 0.3 CPU minutes a corner. The model then runs a 2^16-sample sine 3 % over full scale for the histogram, whose DNL is referred to the sine's code density (meas/histogram.py), the adc bench's 64-sample record (7 cycles, -1 dBFS, 40 MS/s) for SNDR, and 2047 cycles in 4096 samples (19.99 MHz) for SFDR. The figures below are from `signoff sim signoff/couvra.toml model --corner typ,ss_cold -j 2`, the same with ss_hot,ff_cold, and `--corner ff_hot` alone, all on commit 9bee2e0.

| Figure | typ | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dnl_lsb | 0.076 | 0.268 | 0.282 | 0.080 | 0.332 |
| missing_codes | 0 | 0 | 0 | 0 | 0 |
| sndr_db | 48.28 | 49.17 | 48.30 | 48.29 | 48.68 |
| sfdr_db | 68.08 | 58.14 | 54.68 | 67.85 | 60.82 |
| stage 1 gain for D = -1, 0, +1 | 1.9983, 2.0006, 1.9977 | 1.9913, 1.9944, 1.9910 | 1.9872, 1.9979, 1.9836 | 1.9984, 1.9994, 1.9983 | 1.9916, 1.9926, 1.9915 |
| stage 1 Vdac for D = -1, +1 (V) | 0.49865, 0.49842 | 0.49700, 0.49692 | 0.49604, 0.49552 | 0.49849, 0.49834 | 0.49675, 0.49660 |
| stage 1 Vos (mV) | -0.106 | -0.092 | -0.138 | -0.106 | -0.109 |
| stage 1 output common mode (V) | 0.5377 | 0.5460 | 0.5568 | 0.5334 | 0.5291 |
| stages 2 to 6 gain for D = -1, 0, +1 | 1.9985, 2.0002, 1.9981 | 1.9917, 1.9944, 1.9913 | 1.9875, 1.9991, 1.9848 | 1.9983, 1.9993, 1.9983 | 1.9918, 1.9926, 1.9917 |
| stages 2 to 6 Vdac for D = -1, +1 (V) | 0.49876, 0.49856 | 0.49710, 0.49697 | 0.49605, 0.49558 | 0.49850, 0.49836 | 0.49682, 0.49666 |
| stages 2 to 6 Vos (mV) | -0.302 | -0.322 | -0.351 | -0.268 | -0.298 |
| stage 2 output common mode (V) | 0.5372 | 0.5445 | 0.5556 | 0.5338 | 0.5292 |
| farthest point from its line, stage 1, stage 2 (mV) | 0.24, 0.20 | 0.24, 0.23 | 0.94, 1.00 | 0.10, 0.08 | 0.08, 0.07 |
| nominal thresholds, stage 1, stages 2 to 6, flash (mV) | ±127.4, ±123.4, ±253.6 | ±126.4, ±117.6, ±240.6 | ±126.4, ±105.9, ±220.6 | ±128.1, ±126.9, ±261.6 | ±127.6, ±129.9, ±265.6 |
| offsets of the 15 comparators, seed 1 (mV) | -15.5 to +16.2 | -17.2 to +15.8 | -15.2 to +14.0 | -15.2 to +16.5 | -21.5 to +20.2 |
| sampled noise estimate (uV rms) | 149.5 | 158.6 | 135.7 | 150.8 | 176.2 |
| decision time (ns) | 0.355 | 0.580 | 0.633 | 0.239 | 0.352 |
| CPU minutes | 3.44 | 3.65 | 3.85 | 3.60 | 3.83 |

The model's SNDR at typ is 0.89 dB above the transistor converter's 47.39 dB. Stage 2's lines differ from stage 1's by at most 0.0012 in gain and 0.14 mV in Vdac, and its Vos is 0.16 to 0.23 mV further negative. The zero inputs before the first measured one still move by 0.19 mV (stage 1) and 0.14 mV (stage 2) from one cycle to the next at typ, so the two Vos figures are known to about 0.2 mV, 0.03 LSB at the input. The CPU minutes include the Icarus runs and were taken two corners at a time (ff_hot alone). The two residue runs take 87 to 101 s each, about 85 % of the bench, so the stage 2 run adds 1.4 to 1.6 CPU minutes a corner. On the same machine the bench of commit 98750ca, without it, took 1.8 CPU minutes at typ (user time of its `signoff sim` run). At ss_cold the output common mode sits 19 mV above k3 after stage 1 and 18 mV after stage 2, the stage thresholds fall to ±105.9 mV (design review D4), and SFDR falls to 54.7 dB, under the 58 dB stretch row, with the largest gain errors of the five corners.

The Cf fault (tests/faults/cf_three_units.patch) was run on a patched copy of the tree after `make deps rtl layout extracted` there. Its extraction has 3 of the 8 units of each summing node on the feedback plate. On commit 9bee2e0 the fitted gain was 2.661 to 2.665 in both block runs at typ, and dnl_lsb read 1.447 (SNDR 19.8 dB), so the row fails. Before the stage 2 run was added, the gain was 2.661 to 2.665 at typ and 2.646 to 2.655 at ss_hot, and dnl_lsb read 1.404 at typ and 1.758 at ss_hot (SNDR 19.8 and 19.7 dB). The gain error makes the transfer non-monotonic rather than skip codes, so missing_codes stays 0.

**Parameter file in Icarus.** Icarus 13 cannot pass a module's parameter on to the model's string parameter PARAM_FILE. The bench compiles the model once a corner with the file's path as a macro literal.

**Clock that drifted.** The first Icarus bench shortened every cycle by 1 ps, because it took the input's 1 ps lead off twice. After 2^16 samples the sampling instants were 65 ns late, and 54,793 of 65,536 codes of the ideal model differed from the ideal quantizer. Now every code matches, and a test compares the model with its own equations for unequal parameters.

**Redirected comparison.** In the threshold deck `let up = decision > level` wrote a file named level, because ngspice's control language reads > as a redirection outside an if. The deck uses gt and lt.

**Compose and negative values.** `compose ideal values 0.125 -0.125 ...` gave 8 values instead of 15, because compose reads a minus sign after a value as a subtraction. The ideal thresholds are set one element at a time.

**Threshold search time.** With two strobes at 40 MHz (41 ns a run) the nominal deck took 56 CPU s at typ. One strobe from the reset state of the operating point (5.5 ns a run) takes 18 s. Its thresholds lie within 1.25 mV of those of the two-strobe search.

**Operating point at ss_hot.** The residue run at ss_hot reports a singular matrix at node p2 in its first operating point and then solves it by gmin stepping. The bench first counted that warning as a failure. It now fails on errors, a time step too small or an aborted run, and the fits fail on a run that ends early.
