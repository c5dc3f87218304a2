.subckt couvra_bias vdd vss ib1 ib2 ib3 ib4 ib5 ib6

* core
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=2u ng=1 $ unit device, moderate inversion at 10 ua
xmn2 vp vn vr vss sg13_lv_nmos w=16u l=2u ng=4 $ four units, sets gm = 1/r
xr1 vr vss vss rppd w=1u l=36u $ 9.3 kohm, 10.8 ua at typ and 7.9 to 12 ua over the corners
xmp1 vn vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ vsg under 0.6 v at 10 ua, long for output resistance
xmp2 vp vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ matches xmp1

* outputs
xmo1 ib1 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch
xmo2 ib2 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch
xmo3 ib3 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch
xmo4 ib4 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch
xmo5 ib5 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch
xmo6 ib6 vp vdd vdd sg13_lv_pmos w=12u l=2u ng=3 $ 1:1 copy of the core branch

* start-up
xmsp st vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ weak pull-up, 0.3 to 0.9 ua over the corners
xmsn st vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ overpowers the pull-up once vn passes 0.25 to 0.35 v
xmst vdd st vn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ lifts vn from the zero-current state, cut off once st is low
.ends couvra_bias
