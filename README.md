# Couvra

Couvra is an 8-bit, 40 MS/s pipelined ADC for IHP SG13G2 at 1.2 V. It serves the equalizer-adaptation and eye-monitor path of an optical-link transceiver. Six identical 1.5-bit stages and a 2-bit flash resolve the input, and a SystemVerilog correction block aligns their codes and adds them with stage i weighted 2^(7-i) and the flash weighted 1. The first MDAC samples the input directly, so there is no sample-and-hold. Each MDAC is a flip-around switched-capacitor stage with bottom-plate sampling and three non-overlapping phases, built around a PMOS-input folded-cascode OTA.

```
INP,INN ─50Ω─► STAGE1 ─► STAGE2 ─► STAGE3 ─► STAGE4 ─► STAGE5 ─► STAGE6 ─┬─► FLASH
                 │hi,lo    │hi,lo    │         │         │         │hi,lo  └─► LOAD (dummy stage input)
                 └─────────┴─────────┴── CORRECTION (SystemVerilog) ◄───────────┘ t[2:0] ──► DOUT[7:0]
CLK ──► CLOCKGEN ──► p1 p1e p2 p2e and complements
REFP,REFN ──► LADDER ──► thresholds and common-mode taps      BIAS ──► OTA bias
```

## Results

The tables below are of the circuit of commit d9e60d7, before the reset of the next stage, the changed OTA and the redrawn MDAC; for the rows it names, signoff/pending gives the figures of the circuit as it stands, ff_hot (locked after that run, so with no column here) included. The first-stage MDAC is drawn (layout/couvra_mdac.py), and every bench of signoff/couvra.toml simulates its extraction in all six stages, with the fingers that Magic writes as separate devices merged back (tools/merge_fingers.py). The Extracted column below comes from `signoff run signoff/couvra.toml` in the clean-clone CI run of commit d9e60d7 (`.ci/run`, which ended green: SIGNOFF OPEN for signoff/couvra.toml and SIGNOFF PASS for signoff/couvra_mdac.toml); the CI run of commit 7b74228 gave the same transistor figures. The Schematic column comes from `make schematic-results` on a clean worktree of commit 7b74228 (circuits and transistor benches unchanged in d9e60d7), which runs every row with spice/couvra_mdac.sp in place of the extraction. Every other block is simulated from its schematic in both. Bold figures miss their row, and every row not met is on signoff/pending with its reason. The full table, with the model's rows and the power split, is in the [datasheet](doc/datasheet.md).

| Row | Limit | typ schematic | typ extracted | ss_hot schematic | ss_hot extracted | ss_cold schematic | ss_cold extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|---|---|---|
| sndr_typ, sndr (dB) | 44 at typ, 41 everywhere | 47.06 | 47.39 | 47.79 | 47.69 | 47.65 | 47.56 | 48.59 | 48.54 |
| sndr_mismatch (dB) | 44, every sample | **no value** (operating point not found) | 49.31, 48.88 (samples 1, 2) | | | | | | |
| power (mW) | 10 | 9.63 | 9.67 | | | | | | |
| residue_error (%) | 0.4 | 0.193 | 0.190 | **0.466** | **0.554** | **1.515** | **1.598** | 0.201 | 0.097 |
| loop_phase_margin (deg) | 60 | 78.1 | 79.4 | 75.6 | 76.2 | 75.5 | 76.5 | 77.4 | 78.8 |
| ota_gain (dB), lowest over zero and both residue extremes | 60 | 62.3 | 62.3 | **57.3** | **57.3** | 63.5 | 63.6 | 62.0 | 62.0 |
| ota_ugf (MHz) | 250 | 300 | 306 | 250 | 254 | **248** | 253 | 356 | 363 |
| cm_phase_margin (deg) | 45 | 81.2 | 76.4 | 74.6 | 70.4 | 68.0 | 66.4 | 86.6 | 82.2 |
| input_noise (uV, .noise estimate) | 350 | 233 | 233 | 272 | 272 | 236 | 236 | 225 | 225 |
| bias_startup (us) | 2 | 0.92 | 0.92 | 0.96 | 0.96 | 0.99 | 0.99 | 0.89 | 0.89 |
| comparator_offset (mV, mean and 3 sigma, 30 samples) | within 40 | -14.7 to +21.7 at 0 C, -15.5 to +28.2 at 100 C, in the stage 2 to 6 position; stage 1's pair is not in that bench (the comparator has no layout, so both columns are its schematic) | | | | | | | |
| sndr_50msps (dB, stretch) | 43 | 47.57 | 47.73 | | | | | | |

The extracted run printed SFDR 54.4 dB and ENOB 7.58 at typ, beta 0.404 (typ), 0.416 (ss_hot, ss_cold) and 0.394 (ff_cold) on the loop bench, a summing-node parasitic of 96 to 99 fF on the noise bench, and a residue still moving by 0.51 to 4.6 mV in the last nanosecond of amplify (settle_mv of the residue bench). In the schematic run both mismatch samples stopped in the operating point ("transient op failed, timestep too small"), which the extraction does not, so that cell has no figure; the cause is not found yet (signoff/pending). The drawn MDAC's own configuration, signoff/couvra_mdac.toml, ended SIGNOFF PASS in the same CI run: DRC with no violation, LVS matched, an area of 27,728 um2, loop_phase_margin on the extraction at every corner, and the layout fault caught. All four planted faults of signoff/couvra.toml were caught in that run: startup_gate (bias_startup), cmfb_sign (cm_phase_margin), cf_three_units (dnl, through the model) and logic_stage2_weight (logic_bench).

The rows of the real-number model, the logic bench and the stock flow, from the same CI run:

| Row | Limit | typ | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| dnl (LSB, model) | 0.8 | 0.070 | 0.317 | 0.294 | 0.083 |
| missing_codes (model) | 0 | 0 | 0 | 0 | 0 |
| model_sndr (dB, stretch) and model_agreement_db | within 1.5 dB of sndr_typ | 48.25, 0.86 dB from 47.39 | | | |
| sfdr_nyquist (dB, model, stretch) | 58 | 68.0 | 58.2 | **54.6** | 67.5 |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | |
| flow_setup_slack, flow_hold_slack (ns, slow and fast corners, 5 % derate) | 0 | 5.70, 0.114 | | | |
| flow_violations | 0 | 0 | | | |

The model's SNDR at the other corners, printed by the same runs, was 48.84 (ss_hot), 48.31 (ss_cold) and 48.15 dB (ff_cold). Outside CI, the planted Cf fault gave dnl_lsb 1.40 at typ and 1.76 at ss_hot on a patched copy of the tree (`signoff sim ... model`), and the stage-2-weight fault 7,494 failures on the logic bench.

At six crossing corners beyond the four corners locked at the time (sf, fs, ff at 1.08 V and 100 C, which is the locked ff_hot now, ss at 1.32 V and 0 C, ss_hot with best-case and ff_cold with worst-case passives), the residue, loop, offset and startup benches on the extracted MDAC gave the [crossing results](doc/crossings.md) (`make crossings`, commit 9dad2cf); they are of commit 9dad2cf's circuit, before the reset, the changed OTA and the redrawn MDAC. There residue_error misses at ff_hot_1v08 (0.502 %) and ss_hot_bcs (0.443 %), and ota_gain at ff_hot_1v08 (49.7 dB) and ss_hot_bcs (55.7 dB), both on signoff/pending; loop_phase_margin (74.6 deg or more), ota_ugf (297 MHz or more), cm_phase_margin, bias_startup and comparator_offset in the stage 2 to 6 position (3 sigma within -21.6 to +35.9 mV) hold at all six. These six are not all the crossings that the specification's ranges allow: ff at 1.32 V and 100 C is run neither by `make crossings` nor by CI, and residue_error fails there (a residue run on the extracted MDAC outside the project's runs), from the OTA's gain at the residue extremes, as at the locked corners (signoff/pending).

![Output spectrum at typ, 64 samples](doc/datasheet_spectrum.png)

![The drawn first-stage MDAC, 89 x 311 um](doc/couvra_mdac_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.6 V common mode, 1.0 V peak-to-peak differential full scale |
| REFP, REFN | input | 0.85 V and 0.35 V (Vref = 0.5 V differential) |
| CLK | input | 40 MHz, 50 % duty |
| RST_N | input | correction logic reset, active low |
| DOUT[7:0] | output | offset binary, transition 127/128 at 0 V, 5 cycles latency |

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block (sg13_lv MOS, rppd, cap_cmim) |
| layout/ | klayout.db script that draws the first-stage MDAC from the kit's PCells, and the one that draws its picture |
| rtl/ | correction logic and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per row group |
| meas/ | measurement code used by the benches' post scripts |
| model/ | real-number SystemVerilog model of the pipeline and its command bench |
| tb/ | Icarus benches of the correction logic around the model, and its reset test |
| flow/ | the correction logic's run through the stock OpenROAD flow and its timing script |
| tools/ | finger merging of the extraction, the crossing-corner runner and the datasheet generator |
| tests/ | pytest tests of the measurement code and of the RTL under d_cosim, planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, datasheet plots |

## Use

`make adc` sets up the Python packages, builds the RTL and the drawn MDAC, and runs one whole-converter conversion at the typical corner with its two fixed-seed mismatch samples. It prints SNDR, SFDR, ENOB and power and writes build/adc_spectrum.png. `make test` is what CI runs: the same set-up, the measurement tests, then `signoff run` of both configurations at once, signoff/couvra.toml (every row of the specification) and signoff/couvra_mdac.toml (the drawn MDAC's DRC, LVS, extraction and its loop margin), each logged to build/NAME.log. `make layout` writes build/gds/couvra_mdac.gds. Outside CI, `make crossings` runs the short benches at the crossing corners and writes doc/crossings.md, `make schematic-results` runs every row on the MDAC's schematic, `make flow` runs the correction logic through the stock OpenROAD flow, `make comparator-time` prints the comparator's decision time at 1 mV overdrive at the five locked corners (benches/comparator_time.sp, whose measurement has known-answer tests in tests/test_comparator_time.py), and `make datasheet` writes the tables and plots of doc/datasheet.md from a signoff run.

The project needs `signoff`, the project's sign-off command, which judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. It also needs ngspice 45 with d_cosim and Icarus Verilog (the `ivlng` bridge), the IHP SG13G2 PDK under $PDK_ROOT, KLayout with a Python that imports klayout.db (PYTHON_EXE), Magic and Netgen for signoff's DRC and LVS, Python 3 with venv, and GNU make. The make targets create build/venv, which sees the system's packages, and install numpy, pytest and matplotlib into it from requirements.txt, because Debian's Python refuses pip installs outside a venv. `.ci/run` installs make, patch, pip and venv with apt and checks for the rest.

## Run time

The clean-clone CI run of commit f9cb73b took 20.7 minutes for `make test` on 8 cores (1,242 s, set-up and tests included, with nothing else running on the machine; its values.csv is the same as that of commit 8789b69). Earlier runs took 28.3 minutes (commit d9e60d7, 1,700 s) to 33.0 minutes (commit 8789b69, 1,981 s), and 29.2 minutes for commit 7b74228, which had no model, logic or flow bench; what else ran on the machine during those runs was not recorded, except that the crossing runs ran beside that of commit eb4e437. Both configurations run at once and signoff/couvra.toml at 24 jobs (SIGNOFF_JOBS in the Makefile). signoff starts its runs in the order of the rows, which puts the 50 MS/s run last; with 24 jobs the seven whole-converter runs share the cores from the start, one ngspice thread each, instead of the longest waiting behind the short benches.

CPU minutes of each bench at each corner on the extracted MDAC, from raw ngspice on copies of the decks of the CI run of commit 7b74228 with `/usr/bin/time` (user time), one run at a time for the short benches and six or seven at once for the whole converter. The logic and flow benches were measured by their own `signoff sim` runs on the working tree of 2026-12-21, and the model bench by its own runs on commit 9bee2e0, two corners at a time (ff_hot 3.83).

| Bench | typ | ss_hot | ss_cold | ff_cold | Other points |
|---|---|---|---|---|---|
| adc | 16.4 (twelve other runs at once) | 12.9 | 13.3 | 13.3 | mismatch samples at typ: 13.2 and 13.3 |
| adc50 | 12.4 | | | | |
| residue | 6.8 | 5.8 | 6.6 | 7.6 | over the 5 minutes allowed (signoff/pending) |
| loop | 2.9 | 2.6 | 4.2 | 2.6 | also run by the cmfb_sign fault and by signoff/couvra_mdac.toml |
| noise | 1.1 | 0.9 | 1.8 | 1.0 | |
| startup | 0.02 | 0.02 | 0.01 | 0.01 | |
| offset | | | | | 0.29 for each of its 60 mismatch runs (one measured) |
| model | 3.44 | 3.65 | 3.85 | 3.60 | two residue block runs (stage 1, stage 2), the threshold runs and the model in Icarus; also run by the cf_three_units fault |
| logic | 0.04, no corners | | | | |
| flow | 2.5 to 2.9, no corners | | | | 1.7 to 1.9 wall minutes on two threads |
| comparator_time (outside CI) | 0.31 | | | | user time of its `signoff sim` run at typ (`make comparator-time`) |

A whole-converter run is 64 samples of a -1 dBFS, 4.375 MHz sine after 10 settling cycles, about 1,340 PSP devices with the correction RTL under d_cosim. On the schematic of the previous OTA (clean-clone CI run of commit b466073) the adc runs took 15.6 to 17.6 wall minutes and `.ci/run` 36.0 minutes. With Magic's netlist as written, one device a finger, the whole-converter runs had used 30 CPU minutes at 50 minutes of wall time without ending; the merged netlist and trapezoidal integration at xtrtol=7 brought them to the figures above (doc/design_notes.md).
