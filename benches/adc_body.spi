* capacitor-only nodes (summing nodes in amplify) get a 1 Gohm path so the operating point exists
.option rshunt=1e9

* KLU halves the run time; the RTL's bridges would otherwise cut trtol to 1.
* Trapezoidal integration with xtrtol=5. With xtrtol=7 the redrawn MDAC (reset pulse in the gaps)
* stopped at typ with "timestep too small" at 138 ns, inside a reset gap (make signoff on commit
* 44ae9bd); on a copy of that deck xtrtol=5 ended in 18.5 CPU minutes at 47.85 dB and 9.67 mW, gear
* with xtrtol=7 in 22.4 minutes at 47.53 dB, and gmin=1e-11 did not help (doc/design_notes.md).
* Before the reset, xtrtol=7 ended every run in 12.4 to 16.4 CPU minutes; gear and trapezoidal
* with xtrtol=20 stopped at ff_cold, ss_cold and in mismatch sample 2.
* abstol=1e-10: at 1e-12 runs stopped as p1e fell; 100 pA for a phase moves a 400 fF plate by
* 6 uV. itl4=100 gives Newton 100 iterations a time point instead of 10.
.option klu xtrtol=5 method=trap abstol=1e-10 itl4=100

* record: fclk, samples, cycles and settle come from the including deck
.param period={1/fclk}
.param fin={cycles*fclk/samples}
.param amplitude={0.5*pow(10, -1/20)}
.csparam tstop={(settle+samples)/fclk}
.csparam tmax={0.01/fclk}

* supply and references, references through 10 ohm
vvdd vdd 0 {vdd}
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10

* input, -1 dBFS coherent sine through 50 ohm per side
vinp inp_source 0 sin(0.6 {amplitude/2} {fin} 0 0 17)
vinn inn_source 0 sin(0.6 {-amplitude/2} {fin} 0 0 17)
rinp inp_source inp 50
rinn inn_source inn 50

* clock through 50 ohm with 100 ps edges, rising at 0
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

xadc inp inn refp refn clk hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 t2 t1 t0 vdd 0 couvra_adc

* correction logic, running as RTL
vrst rst_n 0 pwl(0 0 {2*period} 0 {2*period+100p} {vdd})
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p input_load=1f
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/couvra_correction.vvp"]
abits [t2 t1 t0 lo6 hi6 lo5 hi5 lo4 hi4 lo3 hi3 lo2 hi2 lo1 hi1 rst_n clk]
+ [dt2 dt1 dt0 dlo6 dhi6 dlo5 dhi5 dlo4 dhi4 dlo3 dhi3 dlo2 dhi2 dlo1 dhi1 drst dclk] logic_in
acorr [dt2 dt1 dt0 dlo6 dhi6 dlo5 dhi5 dlo4 dhi4 dlo3 dhi3 dlo2 dhi2 dlo1 dhi1 drst dclk]
+ [d7 d6 d5 d4 d3 d2 d1 d0] correction
adout [d7 d6 d5 d4 d3 d2 d1 d0] [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_out
