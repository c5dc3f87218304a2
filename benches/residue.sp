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
* The outputs start at the supply, because cmc floats in the operating point. Five cycles
* at zero and the sequence's first sample let the cmfb bring them to k3 (at typ 1.4 mV above
* it when the first measured amplify ends), so samples are measured from the seventh cycle.
* Each of the 16 inputs comes once after a +-0.5 V input, whose residue is the opposite
* extreme, and once after an input with the same decision. The second half repeats the
* first with every input negated.
vinp inp_source 0 pwl(
+ 0 0.6 0.3n 0.35 25n 0.35 25.3n 0.85 50n 0.85 50.3n 0.7
+ 75n 0.7 75.3n 0.6775 100n 0.6775 100.3n 0.8 125n 0.8 125.3n 0.85
+ 150n 0.85 150.3n 0.6775 175n 0.6775 175.3n 0.7 200n 0.7 200.3n 0.75
+ 225n 0.75 225.3n 0.35 250n 0.35 250.3n 0.8 275n 0.8 275.3n 0.35
+ 300n 0.35 300.3n 0.75 325n 0.75 325.3n 0.35 350n 0.35 350.3n 0.6575
+ 375n 0.6575 375.3n 0.63 400n 0.63 400.3n 0.61 425n 0.61 425.3n 0.35
+ 450n 0.35 450.3n 0.63 475n 0.63 475.3n 0.35 500n 0.35 500.3n 0.61
+ 525n 0.61 525.3n 0.6575 550n 0.6575 550.3n 0.85 575n 0.85 575.3n 0.35
+ 600n 0.35 600.3n 0.5 625n 0.5 625.3n 0.5225 650n 0.5225 650.3n 0.4
+ 675n 0.4 675.3n 0.35 700n 0.35 700.3n 0.5225 725n 0.5225 725.3n 0.5
+ 750n 0.5 750.3n 0.45 775n 0.45 775.3n 0.85 800n 0.85 800.3n 0.4
+ 825n 0.4 825.3n 0.85 850n 0.85 850.3n 0.45 875n 0.45 875.3n 0.85
+ 900n 0.85 900.3n 0.5425 925n 0.5425 925.3n 0.57 950n 0.57 950.3n 0.59
+ 975n 0.59 975.3n 0.85 1000n 0.85 1000.3n 0.57 1025n 0.57 1025.3n 0.85
+ 1050n 0.85 1050.3n 0.59 1075n 0.59 1075.3n 0.5425) td=126n
vinn inn_source 0 pwl(
+ 0 0.6 0.3n 0.85 25n 0.85 25.3n 0.35 50n 0.35 50.3n 0.5
+ 75n 0.5 75.3n 0.5225 100n 0.5225 100.3n 0.4 125n 0.4 125.3n 0.35
+ 150n 0.35 150.3n 0.5225 175n 0.5225 175.3n 0.5 200n 0.5 200.3n 0.45
+ 225n 0.45 225.3n 0.85 250n 0.85 250.3n 0.4 275n 0.4 275.3n 0.85
+ 300n 0.85 300.3n 0.45 325n 0.45 325.3n 0.85 350n 0.85 350.3n 0.5425
+ 375n 0.5425 375.3n 0.57 400n 0.57 400.3n 0.59 425n 0.59 425.3n 0.85
+ 450n 0.85 450.3n 0.57 475n 0.57 475.3n 0.85 500n 0.85 500.3n 0.59
+ 525n 0.59 525.3n 0.5425 550n 0.5425 550.3n 0.35 575n 0.35 575.3n 0.85
+ 600n 0.85 600.3n 0.7 625n 0.7 625.3n 0.6775 650n 0.6775 650.3n 0.8
+ 675n 0.8 675.3n 0.85 700n 0.85 700.3n 0.6775 725n 0.6775 725.3n 0.7
+ 750n 0.7 750.3n 0.75 775n 0.75 775.3n 0.35 800n 0.35 800.3n 0.8
+ 825n 0.8 825.3n 0.35 850n 0.35 850.3n 0.75 875n 0.75 875.3n 0.35
+ 900n 0.35 900.3n 0.6575 925n 0.6575 925.3n 0.63 950n 0.63 950.3n 0.61
+ 975n 0.61 975.3n 0.35 1000n 0.35 1000.3n 0.63 1025n 0.63 1025.3n 0.35
+ 1050n 0.35 1050.3n 0.61 1075n 0.61 1075.3n 0.6575) td=126n
rinp inp_source inp 50
rinn inn_source inn 50

* marks the measured samples, drives nothing
vmark mark 0 pwl(0 0 151n 0 151.3n 1)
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

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node; 10 Gohm moves a held plate by under 1 uV in a phase
* The residue still rings at the end of amplify, so the maximum step sets the accuracy: at
* typ, point errors and settling at 250 ps lie within 0.06 and 0.14 mV of a run at 125 ps
* and reltol 2e-5, where 500 ps left 0.20 and 0.39 mV, for 3 % more Newton iterations.
.option method=trap reltol=1e-4 rshunt=1e10 itl1=1000 klu

.control
set num_threads=1
save inp_source inn_source r1p r1n refp refn hi1 lo1 p1e p2e mark
+ xs2.xmdac.cfp xs2.xmdac.cfn xs2.xmdac.cap xs2.xmdac.can xs2.xmdac.cbp xs2.xmdac.cbn xs2.xmdac.sump xs2.xmdac.sumn
tran 100p 1226.5n 0 250p

* the input is read at the source, because stage 1's own sampling edge kicks its pins
let vin = v(inp_source) - v(inn_source)
let vres = v(r1p) - v(r1n)
let vref = v(refp) - v(refn)
wrdata residue.txt vin vres vref v(hi1) v(lo1) v(p1e) v(p2e) v(mark)

* stage 2's plates and summing nodes, for the charge that its reset leaves to throw onto stage 1
wrdata next.txt v(xs2.xmdac.cfp) v(xs2.xmdac.cfn) v(xs2.xmdac.cap) v(xs2.xmdac.can) v(xs2.xmdac.cbp) v(xs2.xmdac.cbn) v(xs2.xmdac.sump) v(xs2.xmdac.sumn)
.endc
.end
