.subckt couvra_comparator inp inn thp thn clk q qb vdd vss

* tail and input pairs
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=8 $ discharges the tail in 50 ps at ss_cold, 10 fF on clk
xmsp xl inp tail vss sg13_lv_nmos w=6u l=0.34u ng=2 $ 2.0 um2 for offset, 24 fF at most on the input, nmos because 0.54 v clears vtn at ss_cold, 0.34 um for the highest current at that bias
xmtn xl thn tail vss sg13_lv_nmos w=6u l=0.34u ng=2 $ same as the signal device so both pairs share one gm
xmsn xr inn tail vss sg13_lv_nmos w=6u l=0.34u ng=2 $ mirror of xmsp
xmtp xr thp tail vss sg13_lv_nmos w=6u l=0.34u ng=2 $ mirror of xmtn

* regenerative latch
xmnl ol or xl vss sg13_lv_nmos w=2u l=0.25u ng=2 $ 0.25 um sits in the reverse short-channel dip of vt, 3x the current of 0.13 um at 0.5 v
xmnr or ol xr vss sg13_lv_nmos w=2u l=0.25u ng=2 $ mirror of xmnl
xmpl ol or vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ restores the winning side, wider or narrower was slower at ss_cold
xmpr or ol vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ mirror of xmpl

* reset
xmrol ol clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharges ol well within the 12 ns reset, small to keep ol light
xmror or clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ mirror of xmrol
* xl and xr are shorted rather than pulled to vdd, which saves 10 ps at ss_cold
xmeq xl clk xr vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum size is enough, without it the last decision still moved the next by under 0.2 mV at ss_cold, so it is kept as margin

* output buffers
* ol and or see only these inverters, because any load that follows the held state makes the next decision depend on the last
xmdlp dl ol vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ 1.4 um of gate in all on ol, which sets the regeneration time
xmdln dl ol vss vss sg13_lv_nmos w=0.5u l=0.13u $ threshold stays under the 0.5 v common-mode dip of ol and or at ss_cold
xmdrp dr or vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of the dl inverter
xmdrn dr or vss vss sg13_lv_nmos w=0.5u l=0.13u $ mirror of the dl inverter
xmelp el dl vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the ol polarity for the pull-up gate, fanout of three
xmeln el dl vss vss sg13_lv_nmos w=0.6u l=0.13u $ equal to the pmos, the pmos of this kit is about as strong at full drive
xmerp er dr vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ mirror of the el inverter
xmern er dr vss vss sg13_lv_nmos w=0.6u l=0.13u $ mirror of the el inverter

* set-reset output stage
xmqu q el vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ 2 um for the rise into 20 fF of select gates plus logic at ss_cold
xmqd q dr vss vss sg13_lv_nmos w=1u l=0.13u $ discharges the same load about as fast
xmbu qb er vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ mirror of xmqu
xmbd qb dl vss vss sg13_lv_nmos w=1u l=0.13u $ mirror of xmqd

* keeper
xmkqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ long and narrow so the drivers overpower it, holds q through reset
xmkqn q qb vss vss sg13_lv_nmos w=0.3u l=0.26u $ long and narrow so the drivers overpower it
xmkbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ mirror of the q keeper
xmkbn qb q vss vss sg13_lv_nmos w=0.3u l=0.26u $ mirror of the q keeper

.ends couvra_comparator
