couvra power by block, the whole converter with each block on its own supply and reference meters

.include $ROOT/spice/couvra_flash.sp
.include $ROOT/benches/bias_check.spi

* couvra_stage with the mdac and the sub-adc on separate supplies
.subckt power_stage vip vin vop von tha thb refp refn vcmi k3 ps psb pse pseb pa pab pae rs rsb ib hi lo vdda vddc vss
xmdac vip vin vop von vop von refp refn vcmi k3 ps psb pse pa pab pae rs rsb hi lo ib cm cm vdda vss couvra_mdac
xhi vip vin tha thb pseb hi hib vddc vss couvra_comparator
xlo vip vin thb tha pseb lo lob vddc vss couvra_comparator
.ends power_stage

* solver settings of the whole-converter decks; there is no rtl here, so xtrtol has no part
.option rshunt=1e9 klu method=trap abstol=1e-10 itl4=100

* record: six cycles for the cmfb to start, then ten averaged
.param fclk=40e6 samples=64 cycles=7 settle=6 averaged=10
.param period={1/fclk}
.param fin={cycles*fclk/samples}
.param amplitude={0.5*pow(10, -1/20)}
.csparam tstart={settle/fclk}
.csparam tstop={(settle+averaged)/fclk}
.csparam tmax={0.01/fclk}
.csparam supply={vdd}

* supplies
vclock vdd_clock 0 {vdd}
vbias vdd_bias 0 {vdd}
vmdac1 vdd_mdac1 0 {vdd}
vmdac2 vdd_mdac2 0 {vdd}
vmdac3 vdd_mdac3 0 {vdd}
vmdac4 vdd_mdac4 0 {vdd}
vmdac5 vdd_mdac5 0 {vdd}
vmdac6 vdd_mdac6 0 {vdd}
vsub1 vdd_sub1 0 {vdd}
vsub2 vdd_sub2 0 {vdd}
vsub3 vdd_sub3 0 {vdd}
vsub4 vdd_sub4 0 {vdd}
vsub5 vdd_sub5 0 {vdd}
vsub6 vdd_sub6 0 {vdd}
vflash vdd_flash 0 {vdd}
vload vdd_load 0 {vdd}

* references through 10 ohm, as in the adc bench, then a meter into each block
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10
vpladder refp refp_ladder 0
vnladder refn refn_ladder 0
vpstage1 refp refp_stage1 0
vnstage1 refn refn_stage1 0
vpstage2 refp refp_stage2 0
vnstage2 refn refn_stage2 0
vpstage3 refp refp_stage3 0
vnstage3 refn refn_stage3 0
vpstage4 refp refp_stage4 0
vnstage4 refn refn_stage4 0
vpstage5 refp refp_stage5 0
vnstage5 refn refn_stage5 0
vpstage6 refp refp_stage6 0
vnstage6 refn refn_stage6 0
vnload refn refn_load 0

* input and clock as in the adc bench
vinp inp_source 0 sin(0.6 {amplitude/2} {fin} 0 0 17)
vinn inn_source 0 sin(0.6 {-amplitude/2} {fin} 0 0 17)
rinp inp_source inp 50
rinn inn_source inn 50
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

* the converter of couvra_adc, block by block
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd_clock 0 couvra_clockgen
xbias vdd_bias 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp_ladder refn_ladder k1 k2 k3 k4 k5 0 couvra_ladder
xs1 inp inn r1p r1n k5 k3 refp_stage1 refn_stage1 refn_stage1 k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib1 hi1 lo1 vdd_mdac1 vdd_sub1 0 power_stage
xs2 r1p r1n r2p r2n k4 k2 refp_stage2 refn_stage2 refn_stage2 k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib2 hi2 lo2 vdd_mdac2 vdd_sub2 0 power_stage
xs3 r2p r2n r3p r3n k4 k2 refp_stage3 refn_stage3 refn_stage3 k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib3 hi3 lo3 vdd_mdac3 vdd_sub3 0 power_stage
xs4 r3p r3n r4p r4n k4 k2 refp_stage4 refn_stage4 refn_stage4 k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib4 hi4 lo4 vdd_mdac4 vdd_sub4 0 power_stage
xs5 r4p r4n r5p r5n k4 k2 refp_stage5 refn_stage5 refn_stage5 k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib5 hi5 lo5 vdd_mdac5 vdd_sub5 0 power_stage
xs6 r5p r5n r6p r6n k4 k2 refp_stage6 refn_stage6 refn_stage6 k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib6 hi6 lo6 vdd_mdac6 vdd_sub6 0 power_stage
xflash r6p r6n k1 k3 k5 p1eb t2 t1 t0 vdd_flash 0 couvra_flash
xload r6p r6n refn_load p1 p1b p1e p1eb r1 r1b vdd_load 0 couvra_load

.control
set num_threads=1
save i(vclock) i(vbias) i(vmdac1) i(vmdac2) i(vmdac3) i(vmdac4) i(vmdac5) i(vmdac6)
+ i(vsub1) i(vsub2) i(vsub3) i(vsub4) i(vsub5) i(vsub6) i(vflash) i(vload)
+ i(vpladder) i(vnladder) i(vpstage1) i(vnstage1) i(vpstage2) i(vnstage2) i(vpstage3) i(vnstage3)
+ i(vpstage4) i(vnstage4) i(vpstage5) i(vnstage5) i(vpstage6) i(vnstage6) i(vnload)
+ xbias.vr xbias_ref.vr
tran 20p $&tstop 0 $&tmax

let bias_ratio = v(xbias.vr)[0]/v(xbias_ref.vr)[0]
echo "bias_ratio = $&bias_ratio"

* power in mw; a supply's current is negative while it delivers, a meter's is positive into its block
foreach block clock bias mdac1 mdac2 mdac3 mdac4 mdac5 mdac6 sub1 sub2 sub3 sub4 sub5 sub6 flash load
  meas tran current avg i(v$block) from=$&tstart to=$&tstop > /dev/null
  let power = -1e3 * $&supply * current
  echo "power_vdd_$block = $&power"
end
foreach block ladder stage1 stage2 stage3 stage4 stage5 stage6
  meas tran current avg i(vp$block) from=$&tstart to=$&tstop > /dev/null
  let power = 1e3 * 0.85 * current
  echo "power_refp_$block = $&power"
  meas tran current avg i(vn$block) from=$&tstart to=$&tstop > /dev/null
  let power = 1e3 * 0.35 * current
  echo "power_refn_$block = $&power"
end
meas tran current avg i(vnload) from=$&tstart to=$&tstop > /dev/null
let power = 1e3 * 0.35 * current
echo "power_refn_load = $&power"
.endc
.end
