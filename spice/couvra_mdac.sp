.include couvra_ota.sp

.subckt couvra_mdac vip vin outp outn fbp fbn refp refn vcmi k3 ps psb pse pa pab pae rs rsb hi lo ib cmc cmg vdd vss

* phase buffers
* each local phase comes from the opposite pin through three inverters, so the pairs stay aligned
xb1n psx1 psb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb1p psx1 psb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb2n psx2 psx1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ fanout 5
xb2p psx2 psx1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ fanout 5
xb3n psl psx2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 $ 0.6 pF of nmos switch gates in about 0.1 ns
xb3p psl psx2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ 0.6 pF of nmos switch gates in about 0.1 ns
xb4n pbx1 ps vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb4p pbx1 ps vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb5n pbx2 pbx1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ fanout 5
xb5p pbx2 pbx1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ fanout 5
xb6n psbl pbx2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 $ 0.5 pF of pmos switch gates in about 0.1 ns
xb6p psbl pbx2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ 0.5 pF of pmos switch gates in about 0.1 ns
xb7n pax1 pab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb7p pax1 pab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb8n pax2 pax1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fanout 3
xb8p pax2 pax1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ fanout 3
xb9n pal pax2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ flip switches and dac gates
xb9p pal pax2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ flip switches and dac gates
xb10n pbx3 pa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb10p pbx3 pa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb11n pbx4 pbx3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ fanout 3
xb11p pbx4 pbx3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ fanout 3
xb12n pabl pbx4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ flip switches and dac gates
xb12p pabl pbx4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ flip switches and dac gates
xb13n rsx1 rsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb13p rsx1 rsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb14n rsx2 rsx1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ fanout 4
xb14p rsx2 rsx1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ fanout 4
xb15n rsl rsx2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ drives the nmos reset gates, 64 um in all, sized for the first 96 um
xb15p rsl rsx2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ drives the nmos reset gates, 64 um in all, sized for the first 96 um
xb16n rbx1 rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 fF on the pin
xb16p rbx1 rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 5 fF on the pin
xb17n rbx2 rbx1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ fanout 4
xb17p rbx2 rbx1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ fanout 4
xb18n rsbl rbx2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ drives the pmos reset gates, 96 um in all, sized for the first 136 um
xb18p rsbl rbx2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ drives the pmos reset gates, 96 um in all, sized for the first 136 um

* capacitor array, positive side
xcfp1 sump cfp cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfp2 sump cfp cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfp3 sump cfp cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfp4 sump cfp cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcap1 sump cap cap_cmim w=5.72u l=5.72u $ 50 fF unit, first half of cs
xcap2 sump cap cap_cmim w=5.72u l=5.72u $ 50 fF unit, first half of cs
xcbp1 sump cbp cap_cmim w=5.72u l=5.72u $ 50 fF unit, second half of cs
xcbp2 sump cbp cap_cmim w=5.72u l=5.72u $ 50 fF unit, second half of cs

* capacitor array, negative side
xcfn1 sumn cfn cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfn2 sumn cfn cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfn3 sumn cfn cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcfn4 sumn cfn cap_cmim w=5.72u l=5.72u $ 50 fF unit, cf
xcan1 sumn can cap_cmim w=5.72u l=5.72u $ 50 fF unit, first half of cs
xcan2 sumn can cap_cmim w=5.72u l=5.72u $ 50 fF unit, first half of cs
xcbn1 sumn cbn cap_cmim w=5.72u l=5.72u $ 50 fF unit, second half of cs
xcbn2 sumn cbn cap_cmim w=5.72u l=5.72u $ 50 fF unit, second half of cs

* bottom-plate sampling switches
xsfpn cfp psl vip vss sg13_lv_nmos w=44u l=0.3u ng=8 $ with xsfpp 310 ohm worst over 0.35-0.85 V at ss_cold, twice the cs half switch for twice the capacitance
xsfpp cfp psbl vip vdd sg13_lv_pmos w=88u l=0.13u ng=16 $ short pmos, twice the nmos width
xsapn cap psl vip vss sg13_lv_nmos w=22u l=0.3u ng=4 $ 620 ohm worst with xsapp for 100 fF, same time constant as cf
xsapp cap psbl vip vdd sg13_lv_pmos w=44u l=0.13u ng=8 $ pairs with xsapn
xsbpn cbp psl vip vss sg13_lv_nmos w=22u l=0.3u ng=4 $ same as xsapn
xsbpp cbp psbl vip vdd sg13_lv_pmos w=44u l=0.13u ng=8 $ same as xsapp
xsfnn cfn psl vin vss sg13_lv_nmos w=44u l=0.3u ng=8 $ same as xsfpn
xsfnp cfn psbl vin vdd sg13_lv_pmos w=88u l=0.13u ng=16 $ same as xsfpp
xsann can psl vin vss sg13_lv_nmos w=22u l=0.3u ng=4 $ same as xsapn
xsanp can psbl vin vdd sg13_lv_pmos w=44u l=0.13u ng=8 $ same as xsapp
xsbnn cbn psl vin vss sg13_lv_nmos w=22u l=0.3u ng=4 $ same as xsapn
xsbnp cbn psbl vin vdd sg13_lv_pmos w=44u l=0.13u ng=8 $ same as xsapp

* top-plate switches
* driven straight from the pin, so that they open before the comparators, strobed by the
* aligned complement, kick the inputs
xtd sump pse sumn vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 180 ohm across the summing nodes carries the differential charge, 10 fF per node
xtp sump pse vcmi vss sg13_lv_nmos w=3u l=0.13u ng=1 $ common mode only, small for the summing-node budget
xtn sumn pse vcmi vss sg13_lv_nmos w=3u l=0.13u ng=1 $ same as xtp

* reset before sampling
* The plates are emptied from both sides in the gap before sampling, or the next sample
* starts from the last residue and dac levels. The summing nodes carry the charge of all
* three plates, so their switch sets the time constant.
xzfn cfp rsl cfn vss sg13_lv_nmos w=20u l=0.3u ng=5 $ 0.7 of the first 28 um: it left 9.7 mV of kick at ss_cold and half of it 22.7 mV, against the 20 mV aim, and its junction loads the stage before in amplify
xzfp cfp rsbl cfn vdd sg13_lv_pmos w=40u l=0.13u ng=10 $ twice xzfn, as in the other complementary switches
xzan cap rsl can vss sg13_lv_nmos w=14u l=0.3u ng=4 $ more than half of xzfn, as the switch junctions make a cs half more than half of cf
xzap cap rsbl can vdd sg13_lv_pmos w=28u l=0.13u ng=7 $ twice xzan
xzbn cbp rsl cbn vss sg13_lv_nmos w=14u l=0.3u ng=4 $ same as xzan
xzbp cbp rsbl cbn vdd sg13_lv_pmos w=28u l=0.13u ng=7 $ same as xzap
xzs sump rsl sumn vss sg13_lv_nmos w=16u l=0.13u ng=5 $ carries all three plates' charge and adds 10.5 fF to each summing node, so the plate switches were widened before it; odd ng gives both nodes the same junction

* flip switches
xffpn cfp pal fbp vss sg13_lv_nmos w=16u l=0.3u ng=4 $ with xffpp 850 ohm worst over 0.29-0.79 V at ss_cold
xffpp cfp pabl fbp vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ pairs with xffpn
xffnn cfn pal fbn vss sg13_lv_nmos w=16u l=0.3u ng=4 $ same as xffpn
xffnp cfn pabl fbn vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ same as xffpp

* output reset outside amplify
* The outputs stay shorted through both gaps as well as while sampling. Released in the gap
* after sampling, the open amplifier drove them up to 0.3 V the wrong way before amplify.
xrsn outp pabl outn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ a few kohm is enough against the 0.7 Mohm output
xrsp outp pal outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ conducts near 0.54 V where the nmos is weak at ss_cold

* decision inverses
xih1n hib hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic, light load on the comparator latch
xih1p hib hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic
xil1n lob lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic, light load on the comparator latch
xil1p lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic

* dac select, pmos gates to refp
* a plate goes to refp when its nand output is low: cap on lo, cbp on hi, can on hib, cbn on lob
xgap1 gap pal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand, drives a 10 um gate
xgap2 gap lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgap3 gap pal gapx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgap4 gapx lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgbp1 gbp pal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgbp2 gbp hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgbp3 gbp pal gbpx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgbp4 gbpx hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgan1 gan pal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgan2 gan hib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgan3 gan pal ganx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgan4 ganx hib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgbn1 gbn pal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgbn2 gbn lob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand
xgbn3 gbn pal gbnx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand
xgbn4 gbnx lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand

* dac select, nmos gates to refn
* a plate goes to refn when its nor output is high: cap on lob, cbp on hib, can on hi, cbn on lo
xhap1 hapx pabl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor, series pmos twice as wide
xhap2 hap lo hapx vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhap3 hap pabl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor, drives a 5 um gate
xhap4 hap lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhbp1 hbpx pabl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhbp2 hbp hi hbpx vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhbp3 hbp pabl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhbp4 hbp hi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhan1 hanx pabl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhan2 han hib hanx vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhan3 han pabl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhan4 han hib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhbn1 hbnx pabl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhbn2 hbn lob hbnx vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor
xhbn3 hbn pabl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
xhbn4 hbn lob vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor

* dac switches
xdapp cap gap refp vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ 500 ohm at 0.85 V, ss_cold, 50 ps with 100 fF
xdapn cap hap refn vss sg13_lv_nmos w=5u l=0.13u ng=1 $ 700 ohm at 0.35 V, ss_cold
xdbpp cbp gbp refp vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ same as xdapp
xdbpn cbp hbp refn vss sg13_lv_nmos w=5u l=0.13u ng=1 $ same as xdapn
xdanp can gan refp vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ same as xdapp
xdann can han refn vss sg13_lv_nmos w=5u l=0.13u ng=1 $ same as xdapn
xdbnp cbn gbn refp vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ same as xdapp
xdbnn cbn hbn refn vss sg13_lv_nmos w=5u l=0.13u ng=1 $ same as xdapn

* amplifier, summing node p drives the inverting side of outp
xota sumn sump outp outn cmc cmg k3 vcmi ib psl psbl pal pabl pae vdd vss couvra_ota

.ends couvra_mdac
