* stage 1 residue lines for the model, stage 2 as load
* included after the corner's header, the cells and couvra_stage

* supply and references through 10 ohm
vsup vdd 0 {vdd}
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10

* clock, 40 MHz with 100 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_source clk 50

* input through 50 ohm per side
* Four cycles at zero let the cmfb bring the outputs to k3: at typ the residue of a zero input
* moves by 0.02 mV from the fifth sample to the sixth. The nine inputs that follow, three for
* each decision, each at least 55 mV from a threshold, are all measured. Each input steps 1 ns
* after CLK rises.
vinp inp_source 0 pwl(
+ 0 0.6 101n 0.6 101.3n 0.83 126n 0.83 126.3n 0.51 151n 0.51 151.3n 0.635
+ 176n 0.635 176.3n 0.37 201n 0.37 201.3n 0.76 226n 0.76 226.3n 0.605
+ 251n 0.605 251.3n 0.44 276n 0.44 276.3n 0.69 301n 0.69 301.3n 0.565)
vinn inn_source 0 pwl(
+ 0 0.6 101n 0.6 101.3n 0.37 126n 0.37 126.3n 0.69 151n 0.69 151.3n 0.565
+ 176n 0.565 176.3n 0.83 201n 0.83 201.3n 0.44 226n 0.44 226.3n 0.595
+ 251n 0.595 251.3n 0.76 276n 0.76 276.3n 0.51 301n 0.51 301.3n 0.635)
rinp inp_source inp 50
rinn inn_source inn 50

* marks the measured samples, drives nothing
vmark mark 0 pwl(0 0 101n 0 101.3n 1)
rmark mark 0 1meg

* clock, bias and thresholds
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder

* stage 1, stage 2 and the sampling load that stands for stage 3
xs1 inp inn r1p r1n k5 k3 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib1 hi1 lo1 vdd 0 couvra_stage
xs2 r1p r1n r2p r2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib2 hi2 lo2 vdd 0 couvra_stage
xload r2p r2n refn p1 p1b p1e p1eb r1 r1b vdd 0 couvra_load

* ib3 to ib6 into their own stage-like diodes
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd6 ib6 ib6 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* integration as in the residue bench, whose 250 ps maximum step it keeps
.option method=trap reltol=1e-4 rshunt=1e10 itl1=1000 klu

.control
set num_threads=1
save inp_source inn_source r1p r1n refp refn hi1 lo1 p1e p2e mark
tran 100p 326.5n 0 250p

* the input is read at the source, because stage 1's own sampling edge kicks its pins
let vin = v(inp_source) - v(inn_source)
let vres = v(r1p) - v(r1n)
let vref = v(refp) - v(refn)
let common = (v(r1p) + v(r1n)) / 2
wrdata model_residue.txt vin vres vref v(hi1) v(lo1) v(p1e) v(p2e) v(mark) common
.endc
