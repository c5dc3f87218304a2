couvra residue of stage 1 with stage 2 as load

.include $ROOT/spice/couvra_stage.sp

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
* each measured sample follows one that leaves the opposite extreme residue; the sequence
* starts after 8 cycles at zero, by which the cmfb has settled from its start at the supply
vinp inp_source 0 pwl(
+ 0 0.6 51n 0.6 51.3n 0.72 76n 0.72 76.3n 0.355 101n 0.355 101.3n 0.72
+ 126n 0.72 126.3n 0.4 151n 0.4 151.3n 0.72 176n 0.72 176.3n 0.45 201n 0.45 201.3n 0.48
+ 226n 0.48 226.3n 0.5 251n 0.5 251.3n 0.48 276n 0.48 276.3n 0.536 301n 0.536 301.3n 0.72
+ 326n 0.72 326.3n 0.539 351n 0.539 351.3n 0.72 376n 0.72 376.3n 0.57 401n 0.57 401.3n 0.72
+ 426n 0.72 426.3n 0.59 451n 0.59 451.3n 0.48 476n 0.48 476.3n 0.61 501n 0.61 501.3n 0.48
+ 526n 0.48 526.3n 0.63 551n 0.63 551.3n 0.48 576n 0.48 576.3n 0.661 601n 0.661 601.3n 0.72
+ 626n 0.72 626.3n 0.664 651n 0.664 651.3n 0.72 676n 0.72 676.3n 0.7 701n 0.7 701.3n 0.48
+ 726n 0.48 726.3n 0.75 751n 0.75 751.3n 0.48 776n 0.48 776.3n 0.8 801n 0.8 801.3n 0.48
+ 826n 0.48 826.3n 0.845 851n 0.845 851.3n 0.6) td=200n
vinn inn_source 0 pwl(
+ 0 0.6 51n 0.6 51.3n 0.48 76n 0.48 76.3n 0.845 101n 0.845 101.3n 0.48
+ 126n 0.48 126.3n 0.8 151n 0.8 151.3n 0.48 176n 0.48 176.3n 0.75 201n 0.75 201.3n 0.72
+ 226n 0.72 226.3n 0.7 251n 0.7 251.3n 0.72 276n 0.72 276.3n 0.664 301n 0.664 301.3n 0.48
+ 326n 0.48 326.3n 0.661 351n 0.661 351.3n 0.48 376n 0.48 376.3n 0.63 401n 0.63 401.3n 0.48
+ 426n 0.48 426.3n 0.61 451n 0.61 451.3n 0.72 476n 0.72 476.3n 0.59 501n 0.59 501.3n 0.72
+ 526n 0.72 526.3n 0.57 551n 0.57 551.3n 0.72 576n 0.72 576.3n 0.539 601n 0.539 601.3n 0.48
+ 626n 0.48 626.3n 0.536 651n 0.536 651.3n 0.48 676n 0.48 676.3n 0.5 701n 0.5 701.3n 0.72
+ 726n 0.72 726.3n 0.45 751n 0.45 751.3n 0.72 776n 0.72 776.3n 0.4 801n 0.4 801.3n 0.72
+ 826n 0.72 826.3n 0.355 851n 0.355 851.3n 0.6) td=200n
rinp inp_source inp 50
rinn inn_source inn 50

* marks the measured samples, drives nothing
vmark mark 0 pwl(
+ 0 0 76n 0 76.3n 1 101n 1 101.3n 0 126n 0 126.3n 1
+ 151n 1 151.3n 0 176n 0 176.3n 1 201n 1 201.3n 0 226n 0 226.3n 1
+ 251n 1 251.3n 0 276n 0 276.3n 1 301n 1 301.3n 0 326n 0 326.3n 1
+ 351n 1 351.3n 0 376n 0 376.3n 1 401n 1 401.3n 0 426n 0 426.3n 1
+ 451n 1 451.3n 0 476n 0 476.3n 1 501n 1 501.3n 0 526n 0 526.3n 1
+ 551n 1 551.3n 0 576n 0 576.3n 1 601n 1 601.3n 0 626n 0 626.3n 1
+ 651n 1 651.3n 0 676n 0 676.3n 1 701n 1 701.3n 0 726n 0 726.3n 1
+ 751n 1 751.3n 0 776n 0 776.3n 1 801n 1 801.3n 0 826n 0 826.3n 1
+ 851n 1 851.3n 0) td=200n
rmark mark 0 1meg

* clock, bias and thresholds
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder

* stage 1, stage 2 and the sampling load that stands for stage 3
xs1 inp inn r1p r1n k5 k3 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e ib1 hi1 lo1 vdd 0 couvra_stage
xs2 r1p r1n r2p r2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e ib2 hi2 lo2 vdd 0 couvra_stage
xload r2p r2n refn p1 p1b p1e p1eb vdd 0 couvra_load

* ib3 to ib6 into their own stage-like diodes
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd6 ib6 ib6 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node; 10 Gohm moves a held plate by under 1 uV in a phase
* trapezoidal integration: at typ its point errors at reltol 1e-4 and 3e-5 agree within
* 0.04 mV, while gear damps the residue's ringing, and its point errors differ from those by
* up to 0.3 mV at 1e-4 and 0.14 mV at 2e-5, with a smaller worst error (0.447 % and 0.484 %
* against 0.507 % and 0.502 %); it also takes 6.2 instead of 10 CPU minutes
.option method=trap reltol=1e-4 rshunt=1e10 itl1=1000 klu

.control
set num_threads=1
save inp inn r1p r1n refp refn hi1 lo1 p1e p2e mark
tran 100p 1075n 0 500p
let vin = v(inp) - v(inn)
let vres = v(r1p) - v(r1n)
let vref = v(refp) - v(refn)
wrdata residue.txt vin vres vref v(hi1) v(lo1) v(p1e) v(p2e) v(mark)
.endc
.end
