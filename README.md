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

Figures come from the schematic (no block is drawn yet). Each names the run that made it: `signoff sim signoff/couvra.toml BENCH --corner CORNER` on the committed sources, except where the text says otherwise. CI reruns every bench at every corner with `signoff run`, and its report (build/signoff/couvra/report.json) is the reference.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| sndr_typ | 44 dB or more | 47.3 dB (SFDR 56.4 dB, ENOB 7.57) | typ | schematic, adc bench |
| sndr | 41 dB or more | 47.5 dB (ss_hot), 48.7 dB (ff_cold), **37.9 dB (ss_cold, missed)** | all four | schematic, adc bench |
| power | 10 mW or less | 8.63 mW | typ | schematic, adc bench |
| sndr_50msps (stretch) | 43 dB or more | 48.2 dB | typ | schematic, adc50 bench |
| residue_error | 0.4 % or less | **0.450 % (typ), 0.577 % (ss_hot), 0.585 % (ff_cold), 2.38 % (ss_cold), missed** | all four | schematic, residue bench |
| input_noise | 350 uV or less | 216 uV (typ), 249 uV (ss_hot), 222 uV (ss_cold), 210 uV (ff_cold), .noise estimate | all four | schematic, noise bench |
| bias_startup | 2 us or less | 0.92 us (typ), 0.96 us (ss_hot), 0.99 us (ss_cold), 0.90 us (ff_cold) | all four | schematic, startup bench |
| comparator_offset | within 40 mV, mean and 3 sigma | -15.3 to +20.9 mV (0 C), -19.2 to +24.2 mV (100 C), 30 samples | typ | schematic, offset bench with fixed-seed mismatch |
| loop_phase_margin, ota_gain, ota_ugf, cm_phase_margin | 60 deg, 60 dB, 250 MHz, 45 deg | **voided at every corner by the loop bench's operating-point check** (stage 1 output common mode 21.6 to 72.7 mV above k3 against 10 mV). The voided AC data give 65 deg, 61.2 dB, 245 MHz and 92 deg at ss_hot | all four | schematic, loop bench in `signoff run` |
| dnl, missing_codes, model_sndr, sfdr_nyquist, logic and flow rows | | not built yet | | |

The noise figures at typ, ss_hot and ff_cold were taken with a common-mode hold gain of 20 in benches/stage_hold.spi, and the ss_cold one with a 1 Gohm shunt, before both settings took their committed values. Every figure not met, with its reason, is on signoff/pending. The main spectrum is below (doc/adc_spectrum_typ.png, drawn by `python3 -m meas.plot` from the typ run of the adc bench).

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
| rtl/ | correction logic and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per row group |
| meas/ | measurement code used by the benches' post scripts |
| tests/ | pytest tests of the measurement code and of the RTL under d_cosim, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, datasheet plots |

## Use

`make adc` builds the RTL and runs one whole-converter conversion at the typical corner. It prints SNDR, SFDR, ENOB and power and writes build/adc_spectrum.png. `make test` is what CI runs: the measurement tests, then `signoff run signoff/couvra.toml` in full.

The project needs `signoff`, the project's sign-off command, which judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. It also needs ngspice 45 with d_cosim and Icarus Verilog (the `ivlng` bridge), the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy, pytest and matplotlib, and GNU make. `.ci/run` installs the Python packages and checks for the rest.

## Run time

A whole-converter run is 64 samples of a -1 dBFS, 4.375 MHz sine after 10 settling cycles, about 1,340 PSP devices with the correction RTL under d_cosim. The 10-cycle probe at ss_cold took 3.3 CPU minutes including the operating point, which set the adc bench's limit at 60 minutes. The full runs took these CPU minutes, one core each: typ 21.0, ss_hot 20.6, ss_cold 21.2, ff_cold 20.7, and the 50 MS/s run 20.6.

One `.ci/run` on a clean clone of this tree, on an 8-core machine, took 76 minutes, of which `signoff run` spent 51 minutes on the benches. It also spent 25 minutes on the copies of the CMFB-sign fault, which were stopped by hand once signoff had reported that the fault could catch nothing. That fault is no longer listed (see signoff/pending), so CI should take about 55 minutes.
