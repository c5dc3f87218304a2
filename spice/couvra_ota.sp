.subckt couvra_ota inp inn outp outn cmc cmg k3 vcmi ib ps psb pa pab pae vdd vss

* input pair and tail
xm0 ts vbps vdd vdd sg13_lv_pmos w=224u l=0.3u ng=20 $ 37 times xmb4, 434 uA at typ, 0.15 V left between vdd and the input sources at ss_cold
xm1 fn inp ts ts sg13_lv_pmos w=61.6u l=0.13u ng=14 $ 3.2 mS at typ for 250 MHz at ss_cold and ss_hot on the extracted mdac
xm2 fp inn ts ts sg13_lv_pmos w=61.6u l=0.13u ng=14 $ matches xm1

* folding current sinks, all under common-mode control
xm3 fp cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ half the tail plus one output branch, 325 uA and 0.46 pF of gate at typ
xm4 fn cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ matches xm3

* output branch
xm5 outp gp fp vss sg13_lv_nmos w=48u l=0.3u ng=8 $ 108 uA at typ, short for a fast fp pole, wide so that 0.14 V holds it at 100 C
xm6 outn gn fn vss sg13_lv_nmos w=48u l=0.3u ng=8 $ matches xm5
xm7 outp hp tp vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ boosted, so short; 0.14 V across it at +0.25 V per side and ss_hot
xm8 outn hn tn vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ matches xm7
xm9 tp vbpt vdd vdd sg13_lv_pmos w=155u l=0.5u ng=16 $ 9 times xmb2, 105 uA at typ, which sets the slew rate into about 1.1 pF
xm10 tn vbpt vdd vdd sg13_lv_pmos w=155u l=0.5u ng=16 $ matches xm9

* bias from the 10 uA at ib
xmb0 ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ takes the 10 uA, unit of every nmos mirror
xmb1 vbpt ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb2 vbpt vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ 10 uA reference for the pmos sources
xmb3 vbps ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb4 vbps vbps vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ 1/37 of xm0
xmb5 vbpc ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb6 vbpc vbpc vdd vdd sg13_lv_pmos w=2.9u l=0.5u ng=1 $ about 4.5 times xrc's density, which puts rtp 0.15 to 0.18 V under vdd at 100 C
xmb7 gc vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ copy of xmb2, 15 uA at typ
xmb8 gc gc vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1 $ about 7 times xrn's density, which puts rfp 0.17 to 0.18 V above vss at 100 C

* nmos cascode gain boost
* the boosters must cross unity well above the 120 MHz closed-loop crossing to keep their doublet out of it
xs1p lp fp vss lp sg13_lv_pmos w=16u l=0.13u ng=4 $ level shift of fp, wide for a small shift that leaves the booster pair its drain margin
xs2p lp vbpt vdd vdd sg13_lv_pmos w=34u l=0.5u ng=4 $ twice xmb2, 26 uA at typ
xs1n ln fn vss ln sg13_lv_pmos w=16u l=0.13u ng=4 $ matches xs1p
xs2n ln vbpt vdd vdd sg13_lv_pmos w=34u l=0.5u ng=4 $ matches xs2p
xs1r lr rfp vss lr sg13_lv_pmos w=4u l=0.13u ng=1 $ same shift of the replica's folding level: one finger of xs1p at its density, a quarter of its current
xs2r lr vbpt vdd vdd sg13_lv_pmos w=8.5u l=0.5u ng=1 $ one finger of xs2p, 6.5 uA at typ: lr only sets the boosters' reference inputs, which draw no current
xa1p gp lp bp vss sg13_lv_nmos w=24u l=1u ng=4 $ 33 uA at typ into the cascode gate, ic about 2 at 100 C
xa2p dp lr bp vss sg13_lv_nmos w=24u l=1u ng=4 $ matches xa1p
xa3p gp dp vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ mirror load, long for gain
xa4p dp dp vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa5p bp ib vss vss sg13_lv_nmos w=30u l=0.5u ng=4 $ 67 uA tail at typ
xa1n gn ln bn vss sg13_lv_nmos w=24u l=1u ng=4 $ matches xa1p
xa2n dn lr bn vss sg13_lv_nmos w=24u l=1u ng=4 $ matches xa1p
xa3n gn dn vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa4n dn dn vdd vdd sg13_lv_pmos w=52u l=1u ng=4 $ matches xa3p
xa5n bn ib vss vss sg13_lv_nmos w=30u l=0.5u ng=4 $ matches xa5p

* replica of one half at 1/16
* Its gate voltage is what the sinks need at the end of amplify. Its sink and source sit at
* the folding and cascode-source levels, which xmb8 and xmb6 set as gate-voltage differences,
* and the boosters hold the real folding nodes and cascode sources on rfp and rtp.
xrt rts vbps vdd vdd sg13_lv_pmos w=7u l=0.3u ng=1 $ 1/32 of xm0, half the tail at 1/16
xri cmr vcmi rts rts sg13_lv_pmos w=4u l=0.13u ng=1 $ one finger of xm1 at the summing-node level, so the tail copy sees the tail's drain voltage
xro rtp vbpt vdd vdd sg13_lv_pmos w=9.69u l=0.5u ng=1 $ 1/16 of xm9
xrc cmr vbpc rtp vdd sg13_lv_pmos w=9.7u l=0.5u ng=1 $ xm9's density and xmb6's length, so that the two set rtp
xrn cmr gc rfp vss sg13_lv_nmos w=13u l=0.5u ng=2 $ xm3's density and xmb8's length, so that the two set rfp
xrs rfp cmr vss vss sg13_lv_nmos w=12.4u l=0.5u ng=2 $ 1/17 of xm3, which centres the extracted common mode on k3 (3 mV lower)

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

* pmos cascode gain boost
xq1p vdd tp up vss sg13_lv_nmos w=1u l=0.5u ng=1 $ level shift down, so the pair's tail keeps 0.2 V at ss_hot
xq2p up ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA
xq1n vdd tn un vss sg13_lv_nmos w=1u l=0.5u ng=1 $ matches xq1p
xq2n un ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ matches xq2p
xq1r vdd rtp ur vss sg13_lv_nmos w=1u l=0.5u ng=1 $ same shift of the replica's cascode source
xq2r ur ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ matches xq2p
xc1p hp up bqp vdd sg13_lv_pmos w=18u l=0.5u ng=4 $ 16 uA at typ, wide so that the tail keeps its drain margin at ff_hot
xc2p dqp ur bqp vdd sg13_lv_pmos w=18u l=0.5u ng=4 $ matches xc1p
xc3p hp dqp vss vss sg13_lv_nmos w=4u l=1u ng=1 $ mirror load, long for gain
xc4p dqp dqp vss vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xc3p
xc5p bqp vbpt vdd vdd sg13_lv_pmos w=41u l=0.5u ng=5 $ 2.4 times xmb2 for 32 uA
xc1n hn un bqn vdd sg13_lv_pmos w=18u l=0.5u ng=4 $ matches xc1p
xc2n dqn ur bqn vdd sg13_lv_pmos w=18u l=0.5u ng=4 $ matches xc1p
xc3n hn dqn vss vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xc3p
xc4n dqn dqn vss vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xc3p
xc5n bqn vbpt vdd vdd sg13_lv_pmos w=41u l=0.5u ng=5 $ matches xc5p

.ends couvra_ota
