* stage 1 and a last-stage copy in their ADC surroundings, shared by the loop and noise decks
.param vdiff=0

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
* the source resistors are noiseless, so that the noise deck sees the converter alone
vinp inp_source 0 dc {0.6+vdiff/2}
vinn inn_source 0 dc {0.6-vdiff/2}
rinp inp_source inp 50 noisy=0
rinn inn_source inn 50 noisy=0
vlastp lastp_source 0 dc {0.5375+vdiff/2}
vlastn lastn_source 0 dc {0.5375-vdiff/2}
rlastp lastp_source lastp 50 noisy=0
rlastn lastn_source lastn 50 noisy=0

* clock, bias and thresholds
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 couvra_clockgen
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode

* stage 1 opened at both loop-break pairs
* probe sources run from the amplifier side (o1p, c1) to the fed side (f1p, g1)
xmdac1 inp inn o1p o1n f1p f1n refp refn refn k3 p1 p1b p1e p2 p2b hi1 lo1 ib1 c1 g1 vdd 0 couvra_mdac
xhi1 inp inn k5 k3 p1eb hi1 hib1 vdd 0 couvra_comparator
xlo1 inp inn k3 k5 p1eb lo1 lob1 vdd 0 couvra_comparator
vdp1 f1p o1p dc 0 ac 0
vdn1 f1n o1n dc 0 ac 0 180
idp1 0 f1p dc 0 ac 0
idn1 0 f1n dc 0 ac 0 180
vcm1 g1 c1 dc 0 ac 0
icm1 0 g1 dc 0 ac 0

* stage 2 as the load of stage 1, with a sampling network as its own load
xs2 o1p o1n o2p o2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b ib2 hi2 lo2 vdd 0 couvra_stage
xload2 o2p o2n refn p1 p1b p1e p1eb vdd 0 couvra_load

* last-stage copy, opened the same way
* it runs on the odd phases and its loads on p2, so that both positions amplify while CLK is low
xmdac6 lastp lastn o6p o6n f6p f6n refp refn refn k3 p1 p1b p1e p2 p2b hi6 lo6 ib6 c6 g6 vdd 0 couvra_mdac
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
xload6 o6p o6n refn p2 p2b p2e p2eb vdd 0 couvra_load

* holds for the capacitor-only nodes in amplify (summing nodes and cmc)
* A hold is a resistor and an inductor in series. The transient runs with 1e15 ohm and
* 1 fH, so the hold is absent; the operating points after it use 1 ohm and 1e12 H, which
* short the node to its hold source at DC and resonate with the node capacitance below 1 Hz.
* The amplifier is open at DC, so a level off by 1 uV moves the outputs by 1 mV: each hold
* source therefore adds the difference between the output levels and their end-of-amplify
* targets, which puts the operating point on the outputs of the transient.
rsp1 xmdac1.sump ysp1 1e15 noisy=0
rsn1 xmdac1.sumn ysn1 1e15 noisy=0
rcm1 c1 ycm1 1e15 noisy=0
lsp1 ysp1 hsp1 1e-15
lsn1 ysn1 hsn1 1e-15
lcm1 ycm1 hcm1 1e-15
bsp1 hsp1 0 v=v(tsp1)+0.5*(v(o1p)-v(o1n)-v(tod1))
bsn1 hsn1 0 v=v(tsn1)-0.5*(v(o1p)-v(o1n)-v(tod1))
bcm1 hcm1 0 v=v(tcm1)+0.5*(v(o1p)+v(o1n))-v(toc1)
vtsp1 tsp1 0 dc 0.35
vtsn1 tsn1 0 dc 0.35
vtcm1 tcm1 0 dc 0.4
vtod1 tod1 0 dc 0
vtoc1 toc1 0 dc 0.5375
rsp6 xmdac6.sump ysp6 1e15 noisy=0
rsn6 xmdac6.sumn ysn6 1e15 noisy=0
rcm6 c6 ycm6 1e15 noisy=0
lsp6 ysp6 hsp6 1e-15
lsn6 ysn6 hsn6 1e-15
lcm6 ycm6 hcm6 1e-15
bsp6 hsp6 0 v=v(tsp6)+0.5*(v(o6p)-v(o6n)-v(tod6))
bsn6 hsn6 0 v=v(tsn6)-0.5*(v(o6p)-v(o6n)-v(tod6))
bcm6 hcm6 0 v=v(tcm6)+0.5*(v(o6p)+v(o6n))-v(toc6)
vtsp6 tsp6 0 dc 0.35
vtsn6 tsn6 0 dc 0.35
vtcm6 tcm6 0 dc 0.4
vtod6 tod6 0 dc 0
vtoc6 toc6 0 dc 0.5375

* thermometer for the saturation check
btemp celsius 0 v=temper
