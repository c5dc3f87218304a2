.subckt couvra_clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* clock input
xmin1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the 50 ohm clock source
xmin1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for a centred threshold
xmin2n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the first stage
xmin2p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as the first stage

* phase 1 gate
xrf2 p2 f2 vss rppd w=0.5u l=5u $ 2.7 kohm, a share of the gap that varies less over corners than gate delay
xcf2 f2 vss cap_cmim w=3u l=3u $ 13 ff on the feedback node for the rc share of the gap
xmg1pa g1x clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pair, sized for a fast rise of n1
xmg1pb n1 f2 g1x vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pair, sized for a fast rise of n1
xmg1na n1 clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down, one suffices
xmg1nb n1 f2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down, one suffices

* phase 1 fall delay
xmd1an d1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small driver, the resistor sets the delay
xmd1ap d1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small driver, the resistor sets the delay
xrd1 d1 r1 vss rppd w=0.5u l=10.5u $ 5.5 kohm with 25 ff sets most of the lead, which then varies less over corners than gate delay
xcd1 r1 vss cap_cmim w=4u l=4u $ 25 ff of the lead rc
xmd1bn n1d r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay
xmd1bp n1d r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay

* phase 1 early and late select
xme1pa e1x vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ always on, copies the late gate so both rise together
xme1pb e1 n1 e1x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as the late gate
xme1na e1 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same as the late gate
xme1nb e1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ always off, copies the late gate's drain load
xml1pa l1x n1d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ late fall waits for the delayed copy
xml1pb l1 n1 l1x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized as the gate
xml1na l1 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ rise follows n1 without delay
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
xrf1 p1 f1 vss rppd w=0.5u l=5u $ 2.7 kohm, a share of the gap that varies less over corners than gate delay
xcf1 f1 vss cap_cmim w=3u l=3u $ 13 ff on the feedback node for the rc share of the gap
xmg2pa g2x clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pair, sized for a fast rise of n2
xmg2pb n2 f1 g2x vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pair, sized for a fast rise of n2
xmg2na n2 clkd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down, one suffices
xmg2nb n2 f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down, one suffices

* phase 2 fall delay
xmd2an d2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small driver, the resistor sets the delay
xmd2ap d2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small driver, the resistor sets the delay
xrd2 d2 r2 vss rppd w=0.5u l=10.5u $ 5.5 kohm with 25 ff sets most of the lead, which then varies less over corners than gate delay
xcd2 r2 vss cap_cmim w=4u l=4u $ 25 ff of the lead rc
xmd2bn n2d r2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay
xmd2bp n2d r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ threshold near mid-supply for a steady rc delay

* phase 2 early and late select
xme2pa e2x vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ always on, copies the late gate so both rise together
xme2pb e2 n2 e2x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ same as the late gate
xme2na e2 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ same as the late gate
xme2nb e2 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ always off, copies the late gate's drain load
xml2pa l2x n2d vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ late fall waits for the delayed copy
xml2pb l2 n2 l2x vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ series pair, sized as the gate
xml2na l2 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ rise follows n2 without delay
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
