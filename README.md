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

RESULTS_TABLE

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

RUN_TIMES
