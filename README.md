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

The first-stage MDAC is drawn (layout/couvra_mdac.py), and every bench of signoff/couvra.toml simulates its extraction in all six stages, with the fingers that Magic writes as separate devices merged back (tools/merge_fingers.py). The figures below come from `signoff run signoff/couvra.toml` in the clean-clone CI run of commit 23b2fb3 (`.ci/run`), on that extraction. That run did not end green: the whole converter stopped with a time step too small at ff_cold and in one mismatch sample, so those cells have no figure (doc/design_notes.md). The schematic of this design was not rerun bench by bench, so this table has no schematic column yet; the schematic runs made while designing are in doc/design_notes.md with the runs that made them. Bold figures miss their row.

| Row | Limit | typ | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sndr_typ, sndr | 44 dB at typ, 41 dB at every corner | 47.2 dB (SFDR 53.4, ENOB 7.55) | 48.0 dB | 47.6 dB | **no value** (time step too small) |
| sndr_mismatch | 44 dB or more, every sample | 49.2 dB (sample 1), **no value** (sample 2) | | | |
| power | 10 mW or less | 9.67 mW | | | |
| residue_error | 0.4 % or less | 0.190 % | **0.554 %** | **1.60 %** | 0.097 % |
| loop_phase_margin | 60 deg or more | 79.4 | 76.2 | 76.5 | 78.8 |
| ota_gain | 60 dB or more, lowest over zero and both residue extremes | 62.3 dB | **57.3 dB** | 63.6 dB | 62.0 dB |
| ota_ugf | 250 MHz or more | 306 | 254 | 253 | 363 |
| cm_phase_margin | 45 deg or more | 76.4 | 70.4 | 66.4 | 82.2 |
| input_noise | 350 uV or less, .noise estimate | 233 uV | 272 uV | 236 uV | 225 uV |
| bias_startup | 2 us or less | 0.92 us | 0.96 us | 0.99 us | 0.89 us |
| comparator_offset | within 40 mV, mean and 3 sigma | -14.7 to +21.7 mV (0 C), -15.5 to +28.2 mV (100 C), 30 samples each, at the measured common mode | | | |
| sndr_50msps (stretch) | 43 dB or more | 47.8 dB | | | |

The loop bench prints beta beside its figures: 0.404 (typ), 0.416 (ss_hot and ss_cold) and 0.394 (ff_cold) on the extraction, whose summing nodes carry 96 to 99 fF of parasitic (noise bench). The residue bench prints, beside each error, the input before it and how far the residue moves in the last nanosecond before stage 2 samples (settle_mv: 0.83 mV at typ, 4.6 mV at ss_cold). The drawn MDAC's own configuration, signoff/couvra_mdac.toml, stopped in the same CI run with a time step too small in its loop run at ff_cold. With the loop deck's 100 pA current tolerance, `signoff run signoff/couvra_mdac.toml` on a clean clone of commit 489fa6d ended SIGNOFF PASS: DRC with no violation, LVS with 182 devices and 23 ports matched, 1720 fF of extracted wiring, an area of 27,728 um2, loop_phase_margin from 75.5 (ss_cold) to 78.4 degrees (typ) on Magic's own netlist, and the layout fault (a Cs unit on the Cf plate) caught by LVS. Every row not met, with its reason, is on signoff/pending. The spectrum below is the typical adc run of the same CI run (doc/adc_spectrum_typ.png, drawn by `python3 -m meas.plot` from that run's folder).

![Output spectrum at typ, 64 samples](doc/adc_spectrum_typ.png)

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
| tools/ | the crossing-corner runner behind `make crossings` |
| tests/ | pytest tests of the measurement code and of the RTL under d_cosim, planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, datasheet plots |

## Use

`make adc` sets up the Python packages, builds the RTL and the drawn MDAC, and runs one whole-converter conversion at the typical corner with its two fixed-seed mismatch samples. It prints SNDR, SFDR, ENOB and power and writes build/adc_spectrum.png. `make test` is what CI runs: the same set-up, the measurement tests, then `signoff run` of both configurations at once, signoff/couvra.toml (every row of the specification) and signoff/couvra_mdac.toml (the drawn MDAC's DRC, LVS, extraction and its loop margin), each logged to build/NAME.log. `make layout` writes build/gds/couvra_mdac.gds, and `make crossings` runs the short benches at the crossing corners outside CI and writes doc/crossings.md.

The project needs `signoff`, the project's sign-off command, which judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. It also needs ngspice 45 with d_cosim and Icarus Verilog (the `ivlng` bridge), the IHP SG13G2 PDK under $PDK_ROOT, KLayout with a Python that imports klayout.db (PYTHON_EXE), Magic and Netgen for signoff's DRC and LVS, Python 3 with venv, and GNU make. The make targets create build/venv, which sees the system's packages, and install numpy, pytest and matplotlib into it from requirements.txt, because Debian's Python refuses pip installs outside a venv. `.ci/run` installs make, patch, pip and venv with apt and checks for the rest.

## Run time

A whole-converter run is 64 samples of a -1 dBFS, 4.375 MHz sine after 10 settling cycles, about 1,340 PSP devices with the correction RTL under d_cosim. The 10-cycle probe at ss_cold took 3.3 CPU minutes including the operating point, which set the adc bench's limit at 60 minutes.

Minutes of each run in the clean-clone CI run of commit 23b2fb3, the first on the drawn MDAC's extraction, from the run's deck to its last log line. That machine also ran the drawn MDAC's own configuration at the same time and up to four other ngspice runs, so these are wall minutes with more runs than cores, not CPU minutes:

| Bench | typ | ss_hot | ss_cold | ff_cold | Other points |
|---|---|---|---|---|---|
| adc | 27.7 | 28.6 | 32.3 | 23.8 (stopped) | mismatch samples at typ: 29.3 and 23.0 (stopped) |
| residue | 18.8 | 18.2 | 16.4 | 16.2 | 10.1 CPU minutes at typ run alone; over the 5-minute aim (signoff/pending) |
| loop | 4.6 | 4.8 | 8.7 | 6.4 | |
| noise | 3.2 | 2.5 | 4.9 | 2.8 | |
| startup | 0.02 | 0.02 | 0.02 | 0.02 | |
| offset | | | | | 60 runs at typ (30 at 0 C, 30 at 100 C): 0.57 each on average |

On the schematic of the previous OTA (clean-clone CI run of commit b466073) the adc runs took 15.6 to 17.6 minutes, the residue runs 7.3 to 8.2 and `.ci/run` 36.0 minutes. The PMOS boost added 18 devices to each OTA (the residue bench at typ went from 7.0 to 9.6 CPU minutes on the schematic), and the extraction adds its capacitors; with Magic's netlist as written, one device a finger, the whole-converter runs had used 30 CPU minutes at 50 minutes of wall time without ending. `make test` of that run took 58.4 minutes, over the 45 minutes allowed (signoff/pending, ci_time_aim). Its two planted circuit faults were caught (faults: 2 of 2).
