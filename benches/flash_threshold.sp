couvra flash thresholds driven by the last stage

.include $ROOT/spice/couvra_stage.sp
.include $ROOT/spice/couvra_flash.sp

* supply and references through 10 ohm
vsup vdd 0 {vdd}
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10

* clock, 40 MHz with 100 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_source clk 50

* clock, bias and thresholds, with the other bias outputs loaded as in the converter
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder
xd1 ib1 ib1 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd2 ib2 ib2 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* last-stage input at k3 through 50 ohm per side
* The flash's kickback moves the stage output by 20 to 40 mV at its strobe, and its
* thresholds follow the node that feeds them, so the flash is driven by stage 6 itself.
* Eight cycles at zero let the cmfb settle. Then the input ramps through three windows,
* whose residues span +0.22 to +0.34 V (30 samples, D = +1), -0.03 to +0.03 V (12 samples,
* D = 0) and -0.34 to -0.22 V (30 samples, D = -1); each jump falls in the stage's amplify
* phase.
vlastp lastp_source 0 pwl(
+ 0 0.5375 206n 0.5375 206.3n 0.7175 224.7n 0.7175 949.7n 0.7475
+ 956n 0.7475 956.3n 0.53 974.7n 0.53 1249.7n 0.545
+ 1256n 0.545 1256.3n 0.3275 1274.7n 0.3275 1999.7n 0.3575)
vlastn lastn_source 0 pwl(
+ 0 0.5375 206n 0.5375 206.3n 0.3575 224.7n 0.3575 949.7n 0.3275
+ 956n 0.3275 956.3n 0.545 974.7n 0.545 1249.7n 0.53
+ 1256n 0.53 1256.3n 0.7475 1274.7n 0.7475 1999.7n 0.7175)
rlastp lastp_source lastp 50
rlastn lastn_source lastn 50

* stage 6 as in the converter, with the flash and the dummy sampling network as its load
xs6 lastp lastn o6p o6n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib6 hi6 lo6 vdd 0 couvra_stage
xflash o6p o6n k1 k3 k5 p1eb t2 t1 t0 vdd 0 couvra_flash
xload o6p o6n refn p1 p1b p1e p1eb r1 r1b vdd 0 couvra_load

.option method=trap reltol=1e-4 rshunt=1e10 itl1=1000 klu

* windows of the ramp above, in sample cycles
.csparam window_tstep=0.5n
.csparam window_tstop=2025n
.csparam high_first=8
.csparam high_count=30
.csparam middle_first=38
.csparam middle_count=12
.csparam low_first=50
.csparam low_count=30

.include flash_window.spi
.end
