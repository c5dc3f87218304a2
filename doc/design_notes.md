# Design notes

Each entry is a failure met during design, with its cause and the fix.

## Whole converter

**Operating point not found.** The first whole-converter run failed its operating point at ss_cold, and the transient fallback ran out of time steps. The summing nodes of the stages in amplify and the CMFB capacitor nodes connect only to capacitors and gates, so the DC matrix was singular there. A 1 Tohm shunt on every node was too weak against the pivot tolerance. `.option rshunt=1e9` gives each node a 1 Gohm path; dynamic gmin stepping then converges. The leak is about 0.35 nA from a summing node, which moves 0.4 pF by 11 uV in a 12.5 ns hold, far below 1 LSB (3.9 mV).

**RTL lost its ports on a second analysis.** An `op` before the `tran` restarted the Icarus co-simulation with zero ports ("mismatched XSPICE/co-simulator input counts: 17/0"), and DOUT stayed at zero. The bench now runs one `tran` and takes the bias check from its first point, which is the operating point.

**Vector order at the d_cosim bridge.** ngspice maps the first node of a d_cosim vector to its most significant bit. With the order reversed, the clock reached t[2] and DOUT stayed at zero. The bench lists the nodes MSB first, and tests/test_cosim.py checks the worked case and the stage weights through the same bridge.

**Run time.** The 10-cycle probe at ss_cold first took 40 CPU s per cycle. The RTL's XSPICE bridges had cut trtol to 1, and the default sparse solver was slow on 1,300 PSP devices. `.option xtrtol=7 klu` halved the time steps and the cost of each.

**Timestep too small in the whole-converter runs.** The clean-clone CI run of commit a2463f8 ended SIGNOFF FAIL: the adc bench's mismatch sample 1 stopped at 1.563 us with "timestep too small, cause unrecorded", so sndr_mismatch had no value. The same deck with `xmu=0.49` stopped at typ (0.888 us) and in sample 2 (0.538 us), and gear with xtrtol=20 stopped at ff_cold (0.263 us) and in sample 2 (1.188 us), while gear with xtrtol=7 had passed all of them in the CI run of commit 1b89cf3. Every stop fell 0.3 to 0.6 ns after the clock's falling edge. A rerun of the ff_cold case to 270 ns, saving every node, showed the last accepted step of 28 ps ending as p1e fell from 1.34 to 0.19 V in 60 ps, with the odd stages' and the flash's comparators resetting; the step was then cut eleven times without Newton converging, and ngspice named no node, as it does when a device's own convergence test fails. Newton iterations of 50 instead of 10 a point changed nothing, while a current tolerance (abstol) of 100 pA instead of 1 pA let the same case pass. The whole-converter decks now run gear with xtrtol=20 and abstol=1e-10; 100 pA for one phase moves a 400 fF plate by 6 uV.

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

**Feedback factor below plan.** The 64 um input pair puts about 230 fF on each summing node against the 44 fF budget, so beta is 0.31 to 0.32 instead of 0.45. The gain boosters keep the static error small in spite of it.

**Bench mechanics.** Sampling networks float in dc, so the stage benches run with a 10 Gohm shunt on every node. The first loop deck held the capacitor-only nodes with 1e15 ohm and 1 fH during its transients, which made them about twice as slow (100 ns of the loop harness at typ: 99.7 CPU s, against 47.6 s with no holds and 53.8 s with 1 ohm and 1e6 H). The holds are now 1 ohm with 1e6 H during the transient and 1e12 H after it. The amplifier is open at dc, so the hold sources also servo the outputs onto their transient levels. With only that servo, the operating points at the swing ends failed at some corners (singular matrix, then a failed transient operating point), and stepping the targets did not help, because ngspice starts every operating point from scratch. The loop deck now also pins the outputs after its transient, and every level converges.

## Comparator, flash and ladder

**Decision bench always decided one way.** With 1 pF per tap, the ladder kick of about 5 mV against the 50 ohm signal source moved the threshold by over 1 mV. The time bench now feeds the threshold pair like the signal, and the taps have 8 pF.

**Hysteresis from the SR latch.** A NAND latch driven straight from the StrongARM's outputs loaded them by an amount that depended on the held state, which gave over 1.5 mV of hysteresis. The outputs now drive identical inverters only.

**Alternating decisions.** A q pull-up gated straight from a latch output formed its channel during the common-mode dip, and its capacitance then depended on q. It is now driven through two inverters, and the time bench repeats decisions and checks the held state.

**Slow latch at ss_cold.** L = 0.13 um latch NMOS were very slow at ss_cold (reverse short-channel effect) and were moved to L = 0.25 um. The decision time at 1 mV overdrive is still 0.633 ns at ss_cold and 0.580 ns at ss_hot against the 0.5 ns budget.

**Ladder kickback.** With 1 pF per tap and 15 comparators the error before a strobe was 3.4 mV. 8 pF per tap brings it to 1.0 mV at most (k5).

## Clock generator and bias

**Bias current too high.** The first constant-gm core ran at 24 uA with 0.15 V across the wide NMOS at ss_hot. The resistor went from 5.2 to 9.3 kohm and the PMOS were widened.

**Slow edges and long lead.** The first clock generator had 232 ps edges and a 0.61 to 0.78 ns lead at ss_cold. The drivers were enlarged and the delay line shortened.

**Gap spread.** A gap made only of gate delays spread by a factor of 2.35 between ss and ff and reached 0.83 ns at ss_cold. An RC (rppd and cap_cmim) in the feedback path re-centred it.

**Early phase rose first.** The late select gate had an extra drain load, so the early phase rose 3 to 6 ps before the late one. A matching always-off NMOS now loads the early gate.

**Mismatch on lead and skew.** Small delay inverters pushed the lead to 0.497 ns at ss_hot and the skew to 42 ps at ss_cold under mismatch. The delay line is now an RC line, the first stages are larger, and weak cross-coupled pairs align the complements.

**Start-up reference too low.** Holding the reference copy's start-up gate at vn turned the sense NMOS into a diode and the reference settled at 8.3 uA instead of 10.8 uA. It is now held at ground.

**The start-up fault is caught at ss_cold only.** With the start-up gate tied to its source, leakage still starts the core at typ, ss_hot and ff_cold (1.33 to 1.77 us), because the 4:1 NMOS ratio lets the zero-current state grow. At ss_cold it never starts.

## Recorded runs outside CI

**Mismatch (review case S1).** The residue bench and the adc bench were each run once at typ with the kit's mismatch libraries for MOS, resistors and capacitors and `.option seed=7`, as copies of the run decks that `signoff sim` wrote (raw ngspice, outside CI). The residue error rose from 0.450 % to 0.800 %: every point moved by about +1.5 mV, the offset of the stage, and the errors proportional to D stayed. The whole converter with mismatch gave 49.5 dB SNDR, 57.9 dB SFDR and 8.79 mW (bias_ratio 0.996), against 47.3 dB without mismatch, so this draw shows no sign of outputs driven to the rails while stages sample.

**Residue corners, first CMFB.** With the first CMFB (refresh while sampling, ib-diode reference), the residue bench at each corner gave 0.450 % (typ), 0.577 % (ss_hot), 0.585 % (ff_cold) and 2.38 % (ss_cold). At ss_cold the input at -0.49 V gave an 11.9 mV error, because stage 1 runs out of output headroom at negative full scale. The same corner gives the 37.9 dB SNDR of the adc bench, with output errors of up to 6 LSB for inputs near negative full scale.

## Run time

The 10-cycle probe of the whole converter at ss_cold took 3.3 CPU minutes, including an operating point of about 1 minute. The first full adc runs, on gear with xtrtol=7, took 20.6 to 21.2 CPU minutes at each corner; README, Run time, has the current minutes. The first loop bench took about 15 to 22 CPU minutes per corner, in three transients with stiff holds and ten ac sweeps. It now runs one transient of 10 cycles, all four Tian probes in two ac sweeps with the operating point kept between them (`option noopac`), KLU and trapezoidal integration (the same figures as gear in 20 % less time). Trapezoidal integration made the whole-converter runs 28 % shorter (16 instead of 22.5 minutes at typ and ss_cold, SNDR within 0.2 dB of gear), but it stopped some of them (see Whole converter, timestep too small). They now run gear with xtrtol=20, which on a 12-cycle probe at typ took 126 CPU s against 220 s with xtrtol=7 and 170 s with trapezoidal integration, and gave the same SNDR at typ as xtrtol=7 (47.83 dB, `signoff sim ... adc`). The noise deck checks the rppd noise over one decade instead of eight, and the offset search stops at 0.5 mV instead of 0.1 mV.

**Residue and noise benches shortened.** The residue bench at typ took 10 CPU minutes with gear at reltol 1e-4. Trapezoidal integration took 6.2 minutes and gave point errors within 0.04 mV of its own run at reltol 3e-5 (0.507 % and 0.502 %), while gear's point errors differed from those by up to 0.3 mV at 1e-4 and 0.14 mV at 2e-5, with a smaller worst error (0.447 % and 0.484 %): gear damps the residue's ringing after each step (review case D9). The bench now runs trapezoidal integration at 1e-4, so its figure rose with the accuracy, not with the circuit. The noise deck's transient only sets the held levels, and trapezoidal integration at the default reltol took 2.9 instead of 5.2 CPU minutes at typ with input_uv 218.812 against 218.807 uV, and the same figures to 0.02 uV at every corner (`signoff sim ... noise`). The residue bench is still over the 5-minute aim.
