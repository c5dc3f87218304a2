* stage 2 residue lines for the model, in the position of stages 2 to 6, stage 3 as load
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

* input at k3 through 770 ohm per side, which stands for stage 1's output
* 770 ohm is 1/(beta gm) of stage 1 in amplify at typ (gm 3.2 mS, beta 0.404), its closed-loop
* output resistance below the loop's crossing. Stage 2 samples while CLK is low, so each input
* steps 1 ns after CLK falls. Four amplify phases at zero come first, as in the stage 1 run, and
* the nine inputs that follow are those of that run.
vinp inp_source 0 pwl(
+ 0 0.5375 88.5n 0.5375 88.8n 0.7675 113.5n 0.7675 113.8n 0.4475 138.5n 0.4475 138.8n 0.5725
+ 163.5n 0.5725 163.8n 0.3075 188.5n 0.3075 188.8n 0.6975 213.5n 0.6975 213.8n 0.5425
+ 238.5n 0.5425 238.8n 0.3775 263.5n 0.3775 263.8n 0.6275 288.5n 0.6275 288.8n 0.5025)
vinn inn_source 0 pwl(
+ 0 0.5375 88.5n 0.5375 88.8n 0.3075 113.5n 0.3075 113.8n 0.6275 138.5n 0.6275 138.8n 0.5025
+ 163.5n 0.5025 163.8n 0.7675 188.5n 0.7675 188.8n 0.3775 213.5n 0.3775 213.8n 0.5325
+ 238.5n 0.5325 238.8n 0.6975 263.5n 0.6975 263.8n 0.4475 288.5n 0.4475 288.8n 0.5725)
rinp inp_source r1p 770
rinn inn_source r1n 770

* marks the measured samples, drives nothing
vmark mark 0 pwl(0 0 88.5n 0 88.8n 1)
rmark mark 0 1meg

* clock, bias and thresholds
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder

* stage 2, stage 3 and the sampling load that stands for stage 4
xs2 r1p r1n r2p r2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib2 hi2 lo2 vdd 0 couvra_stage
xs3 r2p r2n r3p r3n k4 k2 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib3 hi3 lo3 vdd 0 couvra_stage
xload r3p r3n refn p2 p2b p2e p2eb r2 r2b vdd 0 couvra_load

* ib1 and ib4 to ib6 into their own stage-like diodes
xd1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd6 ib6 ib6 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* integration as in the stage 1 run
.option method=trap reltol=1e-4 rshunt=1e10 itl1=1000 klu

.control
set num_threads=1
save inp_source inn_source r2p r2n refp refn hi2 lo2 p2e p1e mark
tran 100p 314n 0 250p

* the input is read at the source, as in the stage 1 run
let vin = v(inp_source) - v(inn_source)
let vres = v(r2p) - v(r2n)
let vref = v(refp) - v(refn)
let common = (v(r2p) + v(r2n)) / 2
wrdata model_residue_stage2.txt vin vres vref v(hi2) v(lo2) v(p2e) v(p1e) v(mark) common
.endc
