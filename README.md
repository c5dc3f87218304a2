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

Figures come from the schematic (no block is drawn yet). Each comes from `signoff run signoff/couvra.toml` in the clean-clone CI run of commit b466073 (`.ci/run`), whose report (build/signoff/couvra/report.json) is the reference; `signoff sim signoff/couvra.toml BENCH --corner CORNER` reproduces any one of them.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| sndr_typ | 44 dB or more | 47.8 dB (SFDR 57.6 dB, ENOB 7.65) | typ | schematic, adc bench |
| sndr | 41 dB or more | 47.8 dB (typ), 48.2 dB (ss_hot), 47.5 dB (ss_cold), 48.7 dB (ff_cold) | all four | schematic, adc bench |
| sndr_mismatch | 44 dB or more, every sample | 49.3 and 47.6 dB, 2 fixed-seed samples | typ | schematic, adc bench with mismatch in every device |
| power | 10 mW or less | 8.81 mW | typ | schematic, adc bench |
| sndr_50msps (stretch) | 43 dB or more | 48.2 dB | typ | schematic, adc50 bench |
| residue_error | 0.4 % or less | **0.507 % (typ), 0.452 % (ss_hot), 0.598 % (ss_cold), 0.630 % (ff_cold), missed** | all four | schematic, residue bench |
| loop_phase_margin | 60 deg or more | 65.9 (typ), 63.2 (ss_hot), 64.9 (ss_cold), 64.7 (ff_cold) | all four | schematic, loop bench, worse of stage 1 and the last stage |
| ota_gain | 60 dB or more | 64.3 (typ), 61.3 (ss_hot), 64.6 (ss_cold), 65.2 (ff_cold), at zero residue | all four | schematic, loop bench |
| ota_ugf | 250 MHz or more | 296 (typ), **249.6 (ss_hot, missed)**, 257 (ss_cold), 346 (ff_cold) | all four | schematic, loop bench |
| cm_phase_margin | 45 deg or more | 77.3 (typ), 72.6 (ss_hot), 69.0 (ss_cold), 82.6 (ff_cold) | all four | schematic, loop bench |
| input_noise | 350 uV or less | 219 uV (typ), 255 uV (ss_hot), 222 uV (ss_cold), 211 uV (ff_cold), .noise estimate | all four | schematic, noise bench |
| bias_startup | 2 us or less | 0.92 us (typ), 0.96 us (ss_hot), 0.99 us (ss_cold), 0.89 us (ff_cold) | all four | schematic, startup bench |
| comparator_offset | within 40 mV, mean and 3 sigma | -15.3 to +20.9 mV (0 C) and -19.1 to +24.2 mV (100 C), mean and 3 sigma of 30 samples each | typ | schematic, offset bench with fixed-seed mismatch |
| dnl, missing_codes, model_sndr, sfdr_nyquist, logic and flow rows | | not built yet | | |

The loop bench also checks its operating point: stage 1 ends amplify 3.9 (typ), 5.0 (ss_hot), 7.9 (ss_cold) and 1.8 mV (ff_cold) above k3, within its 10 mV check. It prints the lowest OTA gain over zero and both residue extremes (ota_gain_swing_db), which is under the 60 dB that the plan sets for it at ss_hot (51.2 dB), ff_cold (57.5 dB) and typ (59.6 dB), and 61.4 dB at ss_cold. Both planted faults are caught in the same run: the CMFB-sign fault gives 0 degrees of common-mode margin at every corner, because the common mode leaves the loop bench's check, and the start-up fault gives a 5 us run at ss_cold (1.33 to 1.77 us at the other corners, where leakage still starts the core). Every figure not met, with its reason, is on signoff/pending. The main spectrum is below (doc/adc_spectrum_typ.png, drawn by `python3 -m meas.plot` from the typical adc run of the same CI run).

![Output spectrum at typ, 64 samples](doc/adc_spectrum_typ.png)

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
| tools/ | the crossing-corner runner behind `make crossings` |
| tests/ | pytest tests of the measurement code and of the RTL under d_cosim, planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, datasheet plots |

## Use

`make adc` sets up the Python packages, builds the RTL and the drawn MDAC, and runs one whole-converter conversion at the typical corner with its two fixed-seed mismatch samples. It prints SNDR, SFDR, ENOB and power and writes build/adc_spectrum.png. `make test` is what CI runs: the same set-up, the measurement tests, then `signoff run` of both configurations at once, signoff/couvra.toml (every row of the specification) and signoff/couvra_mdac.toml (the drawn MDAC's DRC, LVS, extraction and its loop margin), each logged to build/NAME.log. `make layout` writes build/gds/couvra_mdac.gds, and `make crossings` runs the short benches at the crossing corners outside CI and writes doc/crossings.md.

The project needs `signoff`, the project's sign-off command, which judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. It also needs ngspice 45 with d_cosim and Icarus Verilog (the `ivlng` bridge), the IHP SG13G2 PDK under $PDK_ROOT, KLayout with a Python that imports klayout.db (PYTHON_EXE), Magic and Netgen for signoff's DRC and LVS, Python 3 with venv, and GNU make. The make targets create build/venv, which sees the system's packages, and install numpy, pytest and matplotlib into it from requirements.txt, because Debian's Python refuses pip installs outside a venv. `.ci/run` installs make, patch, pip and venv with apt and checks for the rest.

## Run time

A whole-converter run is 64 samples of a -1 dBFS, 4.375 MHz sine after 10 settling cycles, about 1,340 PSP devices with the correction RTL under d_cosim. The 10-cycle probe at ss_cold took 3.3 CPU minutes including the operating point, which set the adc bench's limit at 60 minutes.

Minutes of each run in the clean-clone CI run of commit b466073, from the run's deck to its last log line, one ngspice thread per run with all 8 cores busy (so about the CPU minutes of each):

| Bench | typ | ss_hot | ss_cold | ff_cold | Other points |
|---|---|---|---|---|---|
| adc | 15.6 | 16.1 | 17.6 | 15.9 | mismatch samples at typ: 16.3 and 16.2 |
| adc50 | 12.6 | | | | typ only, run alone at the end |
| residue | 8.0 | 7.6 | 8.2 | 7.3 | over the 5-minute aim (signoff/pending) |
| loop | 2.7 | 2.6 | 3.1 | 2.5 | the CMFB-sign fault reruns it: 1.8 to 2.4 |
| noise | 3.0 | 3.1 | 1.8 | 2.5 | |
| startup | 0.02 | 0.02 | 0.02 | 0.02 | |
| offset | | | | | 60 runs at typ (30 at 0 C, 30 at 100 C): 0.29 each on average, 17.2 in all |

That `.ci/run` took 36.0 minutes on the 8-core machine, within the 45 minutes allowed but over the 30 aimed at: `signoff run` spent 33.4 minutes on the benches and 2.4 minutes on the two faults. The long pole is the order of the rows: the stretch row sndr_50msps comes last in the locked limits, so the adc50 run starts only once every other run has started (at 20.8 minutes) and ends alone.
