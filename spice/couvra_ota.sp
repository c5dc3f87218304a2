.subckt couvra_ota inp inn outp outn cmc cmg k3 ib ps psb pa pab vdd vss

* input pair and tail
xm0 ts vbps vdd vdd sg13_lv_pmos w=264u l=0.3u ng=24 $ 440 uA with 0.15 V left between vdd and the input sources at ss_cold
xm1 fn inp ts ts sg13_lv_pmos w=64u l=0.13u ng=16 $ 2.6 mS at 220 uA, ss_hot, for 250 MHz into about 1.1 pF, short for a small summing-node load
xm2 fp inn ts ts sg13_lv_pmos w=64u l=0.13u ng=16 $ matches xm1

* folding current sinks, all under common-mode control
xm3 fp cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ 300 uA for the input plus output current, 42 times the ib diode, widened from 188 um to bring the stage 1 common mode within 10 mV of k3 at the end of amplify in a 6-cycle transient at typ and ss_hot
xm4 fn cmg vss vss sg13_lv_nmos w=210u l=0.5u ng=35 $ matches xm3

* output branch
xm5 outp gp fp vss sg13_lv_nmos w=36u l=0.5u ng=6 $ 70 uA at 2 uA/um keeps the inversion coefficient low at ss_hot
xm6 outn gn fn vss sg13_lv_nmos w=36u l=0.5u ng=6 $ matches xm5
xm7 outp vbpc tp vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ 70 uA at 0.9 uA/um for about 0.14 V saturation at ss_hot
xm8 outn vbpc tn vdd sg13_lv_pmos w=80u l=0.3u ng=8 $ matches xm7
xm9 tp vbpt vdd vdd sg13_lv_pmos w=119u l=0.5u ng=12 $ 7 times xmb2 for 70 uA, long for output resistance
xm10 tn vbpt vdd vdd sg13_lv_pmos w=119u l=0.5u ng=12 $ matches xm9

* bias from the 10 uA at ib
xmb0 ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ takes the 10 uA, unit of every nmos mirror
xmb1 vbpt ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb2 vbpt vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ 10 uA reference for the pmos sources
xmb3 vbps ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb4 vbps vbps vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 $ 1/44 of xm0 for 440 uA
xmb5 vbpc ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA copy
xmb6 vbpc vbpc vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1 $ 10 times the density of xm7, leaves about 4kT/q plus margin across xm9
xmb7 xref vbpt vdd vdd sg13_lv_pmos w=17u l=0.5u ng=2 $ 10 uA copy of xmb2
xrb1 xref vss vss rppd w=1u l=46u $ 12 kohm puts the folding nodes near 0.16 V at ss_hot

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

* switched-capacitor common-mode feedback
* the refresh capacitors sit on the outputs while the stage samples and the outputs are
* shorted, so they never load the amplify phase
xcs1 outp cmc cap_cmim w=8.12u l=8.12u $ 100 fF sense, small beside the 1 pF load
xcs2 outn cmc cap_cmim w=8.12u l=8.12u $ matches xcs1
xcr1 rap rbp cap_cmim w=18.2u l=18.2u $ 500 fF refresh, half the cmc error is removed each cycle against 0.9 pF of sink gates
xcr2 ran rbn cap_cmim w=18.2u l=18.2u $ matches xcr1
xmr1n rap ps outp vss sg13_lv_nmos w=2u l=0.13u ng=1 $ charges 500 fF well within a phase
xmr1p rap psb outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ pairs with xmr1n near mid-supply
xmr2n ran ps outn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches xmr1n
xmr2p ran psb outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ matches xmr1p
xmr3n rap pa k3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half of xmr1n, k3 gives only the small refresh charge
xmr3p rap pab k3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pairs with xmr3n
xmr4n ran pa k3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xmr3n
xmr4p ran pab k3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches xmr3p
xmr5 rbp ps cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 $ node near 0.35 V, nmos alone is enough
xmr6 rbn ps cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches xmr5
xmr7 rbp pa ib vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmr5
xmr8 rbn pa ib vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmr5

.ends couvra_ota
