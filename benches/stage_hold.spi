* stage 1 and a last-stage copy in their ADC surroundings, shared by the loop and noise decks

* supply and references through 10 ohm
vsup vdd 0 {vdd}
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10

* clock, 40 MHz with 100 ps edges through 50 ohm, low at the operating point
vclk clk_source 0 dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_source clk 50

* stage 1 input at 0.6 V, last-stage input at k3, each through 50 ohm per side
* the transient holds zero for eight cycles, then -swing and +swing for a cycle each;
* the dc values serve the operating points, and the source resistors are noiseless, so
* that the noise deck sees the converter alone
.param swing=0.49
vinp inp_source 0 dc 0.6 pwl(0 0.6 200n 0.6 200.3n {0.6-swing/2} 225n {0.6-swing/2} 225.3n {0.6+swing/2})
vinn inn_source 0 dc 0.6 pwl(0 0.6 200n 0.6 200.3n {0.6+swing/2} 225n {0.6+swing/2} 225.3n {0.6-swing/2})
rinp inp_source inp 50 noisy=0
rinn inn_source inn 50 noisy=0
vlastp lastp_source 0 dc 0.5375 pwl(0 0.5375 200n 0.5375 200.3n {0.5375-swing/2} 225n {0.5375-swing/2} 225.3n {0.5375+swing/2})
vlastn lastn_source 0 dc 0.5375 pwl(0 0.5375 200n 0.5375 200.3n {0.5375+swing/2} 225n {0.5375+swing/2} 225.3n {0.5375-swing/2})
rlastp lastp_source lastp 50 noisy=0
rlastn lastn_source lastn 50 noisy=0

* clock, bias and thresholds
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* stage 1 opened at both loop-break pairs
* probe sources run from the amplifier side (o1p, c1) to the fed side (f1p, g1)
xmdac1 inp inn o1p o1n f1p f1n refp refn refn k3 p1 p1b p1e p2 p2b p2e r1 r1b hi1 lo1 ib1 c1 g1 vdd 0 couvra_mdac
xhi1 inp inn k5 k3 p1eb hi1 hib1 vdd 0 couvra_comparator
xlo1 inp inn k3 k5 p1eb lo1 lob1 vdd 0 couvra_comparator
vdp1 f1p o1p dc 0 ac 0
vdn1 f1n o1n dc 0 ac 0 180
idp1 0 f1p dc 0 ac 0
idn1 0 f1n dc 0 ac 0 180
vcm1 g1 c1 dc 0 ac 0
icm1 0 g1 dc 0 ac 0

* stage 2 as the load of stage 1, with a sampling network as its own load
xs2 o1p o1n o2p o2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib2 hi2 lo2 vdd 0 couvra_stage
xload2 o2p o2n refn p1 p1b p1e p1eb r1 r1b vdd 0 couvra_load

* last-stage copy, opened the same way
* it runs on the odd phases and its loads on p2, so that both positions amplify while CLK is low
xmdac6 lastp lastn o6p o6n f6p f6n refp refn refn k3 p1 p1b p1e p2 p2b p2e r1 r1b hi6 lo6 ib6 c6 g6 vdd 0 couvra_mdac
xhi6 lastp lastn k4 k2 p1eb hi6 hib6 vdd 0 couvra_comparator
xlo6 lastp lastn k2 k4 p1eb lo6 lob6 vdd 0 couvra_comparator
vdp6 f6p o6p dc 0 ac 0
vdn6 f6n o6n dc 0 ac 0 180
idp6 0 f6p dc 0 ac 0
idn6 0 f6n dc 0 ac 0 180
vcm6 g6 c6 dc 0 ac 0
icm6 0 g6 dc 0 ac 0

* flash and dummy sampling network as the load of the last stage
xflash o6p o6n k1 k3 k5 p2eb t2 t1 t0 vdd 0 couvra_flash
xload6 o6p o6n refn p2 p2b p2e p2eb r2 r2b vdd 0 couvra_load

* holds for the capacitor-only nodes in amplify (summing nodes and cmc) and for the outputs
* Each hold is 1 ohm and an inductor in series to a target source, a short at dc. In the
* transient 1e6 H carries the hold's operating-point current, a few pA, unchanged, so the
* circuit switches freely; the decks then set 1e12 H, which opens the hold above 1 Hz.
* The summing-node and cmc holds act in the first operating point. The amplifier is open at
* dc, so their sources add the difference between the outputs and their targets, which
* places the outputs. The starting targets (summing nodes at 0.35 V, cmc at 0.33 V, outputs
* on k3) start the cmfb capacitors within about 35 mV of their charge at every corner; with
* cmc floating, the outputs start at the supply and the cmfb needs more than 10 cycles.
* The output holds stay open (1e15 ohm) until the loop deck closes them after the
* transient, so that its later operating points have every key node fixed.
rsp1 xmdac1.sump ysp1 1 noisy=0
rsn1 xmdac1.sumn ysn1 1 noisy=0
rcm1 c1 ycm1 1 noisy=0
lsp1 ysp1 hsp1 1e6
lsn1 ysn1 hsn1 1e6
lcm1 ycm1 hcm1 1e6
bsp1 hsp1 0 v=v(tsp1)+0.5*(v(o1p)-v(o1n)-v(tod1))
bsn1 hsn1 0 v=v(tsn1)-0.5*(v(o1p)-v(o1n)-v(tod1))
bcm1 hcm1 0 v=v(tcm1)+0.5*(v(o1p)+v(o1n))-v(toc1)
vtsp1 tsp1 0 dc 0.35
vtsn1 tsn1 0 dc 0.35
vtcm1 tcm1 0 dc 0.33
vtod1 tod1 0 dc 0
vtoc1 toc1 0 dc 0.5375
rsp6 xmdac6.sump ysp6 1 noisy=0
rsn6 xmdac6.sumn ysn6 1 noisy=0
rcm6 c6 ycm6 1 noisy=0
lsp6 ysp6 hsp6 1e6
lsn6 ysn6 hsn6 1e6
lcm6 ycm6 hcm6 1e6
bsp6 hsp6 0 v=v(tsp6)+0.5*(v(o6p)-v(o6n)-v(tod6))
bsn6 hsn6 0 v=v(tsn6)-0.5*(v(o6p)-v(o6n)-v(tod6))
bcm6 hcm6 0 v=v(tcm6)+0.5*(v(o6p)+v(o6n))-v(toc6)
vtsp6 tsp6 0 dc 0.35
vtsn6 tsn6 0 dc 0.35
vtcm6 tcm6 0 dc 0.33
vtod6 tod6 0 dc 0
vtoc6 toc6 0 dc 0.5375
rop1 o1p yop1 1e15 noisy=0
ron1 o1n yon1 1e15 noisy=0
lop1 yop1 top1 1e6
lon1 yon1 ton1 1e6
vtop1 top1 0 dc 0.5375
vton1 ton1 0 dc 0.5375
rop6 o6p yop6 1e15 noisy=0
ron6 o6n yon6 1e15 noisy=0
lop6 yop6 top6 1e6
lon6 yon6 ton6 1e6
vtop6 top6 0 dc 0.5375
vton6 ton6 0 dc 0.5375

* thermometer for the saturation check
btemp celsius 0 v=temper
