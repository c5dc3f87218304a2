.subckt couvra_load vip vin vcmi ps psb pse pseb rs rsb vdd vss

* phase buffers, as in the mdac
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

* flip switches, held off as while the mdac samples
* their plate-side junctions load the previous stage, and their far ends go to vcmi
xffpn cfp vss vcmi vss sg13_lv_nmos w=16u l=0.3u ng=4
xffpp cfp vdd vcmi vdd sg13_lv_pmos w=32u l=0.13u ng=8
xffnn cfn vss vcmi vss sg13_lv_nmos w=16u l=0.3u ng=4
xffnp cfn vdd vcmi vdd sg13_lv_pmos w=32u l=0.13u ng=8

* dac switches, held off as while the mdac samples
* vcmi is refn wherever the load is placed, and the pmos far ends go to vdd
xdapp cap vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xdapn cap vss vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1
xdbpp cbp vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xdbpn cbp vss vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1
xdanp can vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xdann can vss vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1
xdbnp cbn vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xdbnn cbn vss vcmi vss sg13_lv_nmos w=5u l=0.13u ng=1

* wiring of the drawn mdac's plates
* the load stays a schematic, so it carries the capacitance that the extraction of
* layout/couvra_mdac.py gives each plate net, to ground and to its neighbours together
cwsp sump vss 35f
cwsn sumn vss 34f
cwfp cfp vss 64f
cwfn cfn vss 62f
cwap cap vss 45f
cwbp cbp vss 43f
cwan can vss 46f
cwbn cbn vss 49f

.ends couvra_load
