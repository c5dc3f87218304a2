couvra comparator offset in the stage 2 to 6 position

vsup vdd 0 {vdd}
vgnd vss 0 0

* references and ladder, k4 and k2 named as the threshold pair
vrefp refp_src 0 0.85
vrefn refn_src 0 0.35
rrefp refp_src refp 10
rrefn refn_src refn 10
xladder refp refn k1 thn k3 thp k5 vss couvra_ladder

* clock, 40 MHz with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* signal at the driving stage's output common mode
* The threshold scales with the ratio of the two pairs' gm, so the signal sits where stage 1
* ends amplify, not on k3. Offsets from k3 are those that the loop bench printed for stage 1
* at typ (signoff sim signoff/couvra.toml loop --corner typ --at temp=0,27,100, commit 6f783f7
* with the drawn MDAC). The row samples mismatch at typ only, so the deck holds the typ values
* and interpolates between them in temperature.
.param vdiff=0.125
.param cm_cold=-0.74e-3 cm_room=-1.66e-3 cm_hot=-5.56e-3
bcm cm 0 v=0.5375+pwl(temper, 0, cm_cold, 27, cm_room, 100, cm_hot)
vinp inp_src cm {vdiff / 2}
vinn inn_src cm {-vdiff / 2}
rinp inp_src inp 50
rinn inn_src inn 50

xdut inp inn thp thn clk q qb vdd vss couvra_comparator
cq q 0 20f
cqb qb 0 20f

* search from -100 mV to +100 mV about the 125 mV threshold, decision read after the third strobe
.csparam bisect_low=0.025
.csparam bisect_high=0.225
.csparam bisect_resolution=5e-4
.csparam bisect_tstep=20p
.csparam bisect_tstop=66n
.csparam bisect_tread=65n
.csparam bisect_tideal=54n
.csparam bisect_level={vdd / 2}

.option method=gear reltol=1e-4
.include bisect.spi
.end
