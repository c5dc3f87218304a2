.subckt couvra_ota inp inn outp outn cmc cmg k3 vcmi ib ps psb pa pab pae vdd vss

* input pair and tail
xm0 ts vbps vdd vdd sg13_lv_pmos w=264u l=0.3u ng=24 $ 44 times xmb4, 580 uA at typ, 0.15 V left between vdd and the input sources at ss_cold
xm1 fn inp ts ts sg13_lv_pmos w=64u l=0.13u ng=16 $ 2.6 mS at 220 uA, ss_hot, for 250 MHz into about 1.1 pF, short for a small summing-node load
xm2 fp inn ts ts sg13_lv_pmos w=64u l=0.13u ng=16 $ matches xm1

* folding current sinks, all under common-mode control
xm3 fp cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ half the tail plus one output branch, 380 uA and 0.47 pF of gate at typ
xm4 fn cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ matches xm3

* output branch
xm5 outp gp fp vss sg13_lv_nmos w=36u l=0.5u ng=6 $ 90 uA at typ, 2.5 uA/um
xm6 outn gn fn vss sg13_lv_nmos w=36u l=0.5u ng=6 $ matches xm5
xm7 outp vbpc tp vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ about 1 uA/um for about 0.14 V saturation at ss_hot
xm8 outn vbpc tn vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ matches xm7
xm9 tp vbpt vdd vdd sg13_lv_pmos w=119u l=0.5u ng=12 $ 7 times xmb2, long for output resistance
xm10 tn vbpt vdd vdd sg13_lv_pmos w=119u l=0.5u ng=12 $ matches xm9

* bias from the 10 uA at ib
xmb0 ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ takes the 10 uA, unit of every nmos mirror
xmb1 vbpt ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb2 vbpt vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ 10 uA reference for the pmos sources
xmb3 vbps ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb4 vbps vbps vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ 1/44 of xm0 for 440 uA
xmb5 vbpc ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb6 vbpc vbpc vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1 $ 10 times the density of xm7, leaves about 4kT/q plus margin across xm9
xmb7 gc vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ copy of xmb2, 15 uA at typ
xmb8 gc gc xref vss sg13_lv_nmos w=2u l=0.5u ng=1 $ gc one vgs above xref, for the replica cascode
xrb1 xref vss vss rppd w=1u l=46u $ 12 kohm puts the folding nodes near 0.17 V at typ

* nmos cascode gain boost
* the boosters must cross unity well above the 120 MHz closed-loop crossing to keep their doublet out of it
xs1p lp fp vss lp sg13_lv_pmos w=8u l=0.13u ng=2 $ level shift of fp, 20 uA for a pole near 1 GHz
xs2p lp vbpt vdd vdd sg13_lv_pmos w=34u l=0.5u ng=4 $ twice xmb2 for 20 uA
xs1n ln fn vss ln sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xs1p
xs2n ln vbpt vdd vdd sg13_lv_pmos w=34u l=0.5u ng=4 $ matches xs2p
xs1r lr xref vss lr sg13_lv_pmos w=8u l=0.13u ng=2 $ same shift of xref
xs2r lr vbpt vdd vdd sg13_lv_pmos w=34u l=0.5u ng=4 $ matches xs2p
xa1p gp lp bp vss sg13_lv_nmos w=12u l=1u ng=2 $ 30 uA, 0.5 mS into the cascode gate for about 500 MHz
xa2p dp lr bp vss sg13_lv_nmos w=12u l=1u ng=2 $ matches xa1p
xa3p gp dp vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ mirror load, long for gain
xa4p dp dp vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa5p bp ib vss vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 60 uA tail
xa1n gn ln bn vss sg13_lv_nmos w=12u l=1u ng=2 $ matches xa1p
xa2n dn lr bn vss sg13_lv_nmos w=12u l=1u ng=2 $ matches xa1p
xa3n gn dn vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa4n dn dn vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa5n bn ib vss vss sg13_lv_nmos w=30u l=0.5u ng=4 $ matches xa5p

* replica of one half at 1/16
* its gate voltage is what the sinks need at the end of amplify, with its drain held at xref
* like the folding nodes, so the cmfb reference follows the corner
xrt rts vbps vdd vdd sg13_lv_pmos w=8.25u l=0.3u ng=1 $ 1/32 of xm0, half the tail at 1/16
xri cmr vcmi rts rts sg13_lv_pmos w=4u l=0.13u ng=1 $ one finger of xm1 at the summing-node level, so the tail copy sees the tail's drain voltage
xro rtp vbpt vdd vdd sg13_lv_pmos w=7.44u l=0.5u ng=1 $ 1/16 of xm9
xrc cmr vbpc rtp vdd sg13_lv_pmos w=5u l=0.3u ng=1 $ 1/16 of xm7
xrn cmr gc rfp vss sg13_lv_nmos w=3.6u l=0.5u ng=1 $ 24 uA near the density of xmb8, so rfp lands on xref
xrs rfp cmr vss vss sg13_lv_nmos w=13.125u l=0.5u ng=2 $ 1/16 of xm3

* switched-capacitor common-mode feedback
* The refresh capacitors sit across the outputs in amplify and are recharged to k3 - cmr
* while the stage samples, so the common mode is held where the next stage samples. Their
* cmc side opens on the early amplify phase, before the next stage's top-plate switch kicks
* the outputs: opened with the amplify phase, the kick was stored and moved the common mode
* by +10 to +17 mV.
xcs1 outp cmc cap_cmim w=4.04u l=4.04u $ 25 fF sense
xcs2 outn cmc cap_cmim w=4.04u l=4.04u $ matches xcs1
xcr1 rap rbp cap_cmim w=7u l=7u $ 75 fF refresh, three times the sense capacitor for fast convergence, 100 fF in all on each output in amplify
xcr2 ran rbn cap_cmim w=7u l=7u $ matches xcr1
xmr1n rap pa outp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 75 fF well within a phase
xmr1p rap pab outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pairs with xmr1n near mid-supply
xmr2n ran pa outn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xmr1n
xmr2p ran pab outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xmr1p
xmr3n rap ps k3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmr1n
xmr3p rap psb k3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pairs with xmr3n
xmr4n ran ps k3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xmr3n
xmr4p ran psb k3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xmr3p
xmr5 rbp pae cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ cmc near 0.32 V, nmos alone, narrow for little charge on the cmc side
xmr6 rbn pae cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xmr5
xmr7 rbp ps cmr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as xmr5
xmr8 rbn ps cmr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches xmr7

.ends couvra_ota
