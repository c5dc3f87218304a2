.subckt couvra_clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd vss

* clock input
xmin1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the 50 ohm clock source
xmin1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for a centred threshold
xmin2n clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ twice the first stage, so that p2e's sampling edge lags p1e's by little
xmin2p clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the first stage
xmin3n clkx clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ separate copy for the reset gates, which keeps their load off the sampling edges
xmin3p clkx clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as the first stage
xmin4n clky clkx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the first stage
xmin4p clky clkx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as the first stage

* phase 1 gate
* the reset r1 starts once p2's select gate has turned, and p1 waits until it has ended
xma1pa a1 l2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nand; its fall, with the nor below, places r1 two gates after p2 at the pins
xma1pb a1 clky vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xma1na a1 l2 a1x vss sg13_lv_nmos w=4u l=0.13u ng=1 $ sized with xmq1p* for the on-edge clearance to the dac gates
xma1nb a1x clky vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* reset 1 width
xmh1n h1 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the rc, kept off a1's edge
xmh1p h1 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrw1 h1 w1 vss rppd w=0.5u l=8.5u $ 4.4 kohm with 25 ff, 0.2 ns of reset at ff_cold; the gates around it stretch it to 0.35 ns at ss, where the switches are slow
xcw1 w1 vss cap_cmim w=4u l=4u $ 25 ff of the reset rc
xmb1n b1n w1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ end of the reset
xmb1p b1n w1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmbb1n bb1 b1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmbb1p bb1 b1n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmc1an c1x bb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ five small inverters hold p1 back until r1's buffered copy in the mdac has fallen
xmc1ap c1x bb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc1bn c1y c1x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc1bp c1y c1x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc1cn c1z c1y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc1cp c1z c1y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc1dn c1w c1z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc1dp c1w c1z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc1en c1 c1w vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 $ narrow, trims the off-edge clearance
xmc1ep c1 c1w vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset 1 select
xmq1pa q1x a1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ nor, strong both ways, or the pulse shrinks on the pass-gate side at ss
xmq1pb q1 bb1 q1x vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmq1na q1 a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ nor
xmq1nb q1 bb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* r1b and r1 drivers
xmr1an s1a q1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same taper as the phase drivers, for 0.6 pf
xmr1ap s1a q1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmr1bn s1b s1a vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmr1bp s1b s1a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmr1cn r1b s1b vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xmr1cp r1b s1b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18
xmr1tn s1t vdd q1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns r1 with r1b
xmr1tp s1t vss q1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmr1bbn s1c s1t vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmr1bbp s1c s1t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmr1cbn r1 s1c vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xmr1cbp r1 s1c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18
xmr1xan s1c s1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, as in the phase drivers
xmr1xap s1c s1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr1xbn s1b s1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1xbp s1b s1c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase 1 start
xmg1pa g1x clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized for a fast rise of n1
xmg1pb n1 c1 g1x vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmg1na n1 clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the sampling edge, unchanged
xmg1nb n1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 1 fall delay
xmd1an d1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small driver, the resistor sets the delay
xmd1ap d1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small driver, the resistor sets the delay
xrd1 d1 dl1 vss rppd w=0.5u l=9.5u $ 5 kohm with 25 ff sets most of the lead, which then varies less over corners than gate delay
xcd1 dl1 vss cap_cmim w=4u l=4u $ 25 ff of the lead rc
xmd1bn n1d dl1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay
xmd1bp n1d dl1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay

* phase 1 early and late select
xme1pa e1x vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ always on, copies the late gate so both rise together
xme1pb e1 n1 e1x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as the late gate
xme1na e1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the late gate
xme1nb e1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ always off, copies the late gate's drain load
xml1pa l1x n1d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ late fall waits for the delayed copy
xml1pb l1 n1 l1x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized as the gate
xml1na l1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ rise follows n1 without delay, wide because that path lies in the gap
xml1nb l1 n1d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ holds the late phase until n1d falls

* p1e and p1eb drivers
xmp1ean e1a e1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp1eap e1a e1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp1ebn e1b e1a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ midway in the taper to the driver
xmp1ebp e1b e1a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ midway in the taper to the driver
xmp1ecn p1e e1b vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 0.6 pf fall under 150 ps at ss_hot
xmp1ecp p1e e1b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ 0.6 pf rise under 150 ps at ss_hot
xmp1etn e1t vdd e1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p1eb with p1e
xmp1etp e1t vss e1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p1eb with p1e
xmp1ebbn e1c e1t vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as the true side
xmp1ebbp e1c e1t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as the true side
xmp1ecbn p1eb e1c vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ same as the true side
xmp1ecbp p1eb e1c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ same as the true side
xmp1exan e1c e1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, pulls the two pre-driver edges together
xmp1exap e1c e1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair
xmp1exbn e1b e1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair
xmp1exbp e1b e1c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair

* p1 and p1b drivers
xmp1an l1a l1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp1ap l1a l1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp1bn l1b l1a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ midway in the taper to the driver
xmp1bp l1b l1a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ midway in the taper to the driver
xmp1cn p1 l1b vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 0.6 pf fall under 150 ps at ss_hot
xmp1cp p1 l1b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ 0.6 pf rise under 150 ps at ss_hot
xmp1tn l1t vdd l1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p1b with p1
xmp1tp l1t vss l1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p1b with p1
xmp1bbn l1c l1t vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as the true side
xmp1bbp l1c l1t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as the true side
xmp1cbn p1b l1c vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ same as the true side
xmp1cbp p1b l1c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ same as the true side
xmp1xan l1c l1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, pulls the two pre-driver edges together
xmp1xap l1c l1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair
xmp1xbn l1b l1c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair
xmp1xbp l1b l1c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair

* phase 2 gate
* the reset r2 starts once p1's select gate has turned, and p2 waits until it has ended
xma2pa a2 l1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nand; its fall, with the nor below, places r2 two gates after p1 at the pins
xma2pb a2 clkx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xma2na a2 l1 a2x vss sg13_lv_nmos w=4u l=0.13u ng=1 $ sized with xmq2p* for the on-edge clearance to the dac gates
xma2nb a2x clkx vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* reset 2 width
xmh2n h2 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the rc, kept off a2's edge
xmh2p h2 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrw2 h2 w2 vss rppd w=0.5u l=8.5u $ 4.4 kohm with 25 ff, 0.2 ns of reset at ff_cold; the gates around it stretch it to 0.35 ns at ss, where the switches are slow
xcw2 w2 vss cap_cmim w=4u l=4u $ 25 ff of the reset rc
xmb2n b2n w2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ end of the reset
xmb2p b2n w2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmbb2n bb2 b2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmbb2p bb2 b2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmc2an c2x bb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ five small inverters hold p2 back until r2's buffered copy in the mdac has fallen
xmc2ap c2x bb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc2bn c2y c2x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc2bp c2y c2x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc2cn c2z c2y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc2cp c2z c2y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc2dn c2w c2z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmc2dp c2w c2z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmc2en c2 c2w vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 $ narrow, trims the off-edge clearance
xmc2ep c2 c2w vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset 2 select
xmq2pa q2x a2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ nor, strong both ways, or the pulse shrinks on the pass-gate side at ss
xmq2pb q2 bb2 q2x vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmq2na q2 a2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ nor
xmq2nb q2 bb2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* r2b and r2 drivers
xmr2an s2a q2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same taper as the phase drivers, for 0.6 pf
xmr2ap s2a q2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmr2bn s2b s2a vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmr2bp s2b s2a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmr2cn r2b s2b vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xmr2cp r2b s2b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18
xmr2tn s2t vdd q2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns r2 with r2b
xmr2tp s2t vss q2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmr2bbn s2c s2t vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmr2bbp s2c s2t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmr2cbn r2 s2c vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xmr2cbp r2 s2c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18
xmr2xan s2c s2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, as in the phase drivers
xmr2xap s2c s2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr2xbn s2b s2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr2xbp s2b s2c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase 2 start
xmg2pa g2x clkd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized for a fast rise of n2
xmg2pb n2 c2 g2x vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmg2na n2 clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the sampling edge, unchanged
xmg2nb n2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 2 fall delay
xmd2an d2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small driver, the resistor sets the delay
xmd2ap d2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small driver, the resistor sets the delay
xrd2 d2 dl2 vss rppd w=0.5u l=9.5u $ 5 kohm with 25 ff sets most of the lead, which then varies less over corners than gate delay
xcd2 dl2 vss cap_cmim w=4u l=4u $ 25 ff of the lead rc
xmd2bn n2d dl2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay
xmd2bp n2d dl2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay

* phase 2 early and late select
xme2pa e2x vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ always on, copies the late gate so both rise together
xme2pb e2 n2 e2x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as the late gate
xme2na e2 n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the late gate
xme2nb e2 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ always off, copies the late gate's drain load
xml2pa l2x n2d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ late fall waits for the delayed copy
xml2pb l2 n2 l2x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized as the gate
xml2na l2 n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ rise follows n2 without delay, wide because that path lies in the gap
xml2nb l2 n2d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ holds the late phase until n2d falls

* p2e and p2eb drivers
xmp2ean e2a e2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp2eap e2a e2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp2ebn e2b e2a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ midway in the taper to the driver
xmp2ebp e2b e2a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ midway in the taper to the driver
xmp2ecn p2e e2b vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 0.6 pf fall under 150 ps at ss_hot
xmp2ecp p2e e2b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ 0.6 pf rise under 150 ps at ss_hot
xmp2etn e2t vdd e2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p2eb with p2e
xmp2etp e2t vss e2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p2eb with p2e
xmp2ebbn e2c e2t vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as the true side
xmp2ebbp e2c e2t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as the true side
xmp2ecbn p2eb e2c vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ same as the true side
xmp2ecbp p2eb e2c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ same as the true side
xmp2exan e2c e2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, pulls the two pre-driver edges together
xmp2exap e2c e2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair
xmp2exbn e2b e2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair
xmp2exbp e2b e2c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair

* p2 and p2b drivers
xmp2an l2a l2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp2ap l2a l2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ matches the pass gate on the complement side
xmp2bn l2b l2a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ midway in the taper to the driver
xmp2bp l2b l2a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ midway in the taper to the driver
xmp2cn p2 l2b vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 0.6 pf fall under 150 ps at ss_hot
xmp2cp p2 l2b vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ 0.6 pf rise under 150 ps at ss_hot
xmp2tn l2t vdd l2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p2b with p2
xmp2tp l2t vss l2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ pass gate in place of an inverter, aligns p2b with p2
xmp2bbn l2c l2t vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ same as the true side
xmp2bbp l2c l2t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 $ same as the true side
xmp2cbn p2b l2c vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ same as the true side
xmp2cbp p2b l2c vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 $ same as the true side
xmp2xan l2c l2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair, pulls the two pre-driver edges together
xmp2xap l2c l2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair
xmp2xbn l2b l2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-coupled pair
xmp2xbp l2b l2c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-coupled pair

.ends couvra_clockgen
