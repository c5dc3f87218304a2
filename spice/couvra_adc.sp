.include couvra_stage.sp
.include couvra_flash.sp

.subckt couvra_adc inp inn refp refn clk hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 t2 t1 t0 vdd vss

* clock, bias, references
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd vss couvra_clockgen
xbias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xladder refp refn k1 k2 k3 k4 k5 vss couvra_ladder

* odd stages sample in p1 and are emptied by r1, even stages sample in p2 and are emptied by r2
xs1 inp inn r1p r1n k5 k3 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib1 hi1 lo1 vdd vss couvra_stage
xs2 r1p r1n r2p r2n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib2 hi2 lo2 vdd vss couvra_stage
xs3 r2p r2n r3p r3n k4 k2 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib3 hi3 lo3 vdd vss couvra_stage
xs4 r3p r3n r4p r4n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib4 hi4 lo4 vdd vss couvra_stage
xs5 r4p r4n r5p r5n k4 k2 refp refn refn k3 p1 p1b p1e p1eb p2 p2b p2e r1 r1b ib5 hi5 lo5 vdd vss couvra_stage
xs6 r5p r5n r6p r6n k4 k2 refp refn refn k3 p2 p2b p2e p2eb p1 p1b p1e r2 r2b ib6 hi6 lo6 vdd vss couvra_stage

* last stage and the dummy load beside it
xflash r6p r6n k1 k3 k5 p1eb t2 t1 t0 vdd vss couvra_flash
xload r6p r6n refn p1 p1b p1e p1eb r1 r1b vdd vss couvra_load

.ends couvra_adc
