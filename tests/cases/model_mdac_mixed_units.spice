* summing-node case with one unit of another size
.subckt couvra_other a b
C1 sump vss 1p
.ends couvra_other
.subckt couvra_mdac vip vin outp outn vss vdd
X1 sump cfp cap_cmim l=5.72u w=5.72u
X2 cfp sump cap_cmim l=5.72u w=5.72u
X3 sump cfp cap_cmim l=5.72u
+ w=5.72u
X4 sump cfp cap_cmim l=5.72u w=5.72u
X5 sump cap cap_cmim l=5.72u w=5.72u
X6 sump cap cap_cmim l=5.72u w=5.72u
X7 sump cbp cap_cmim l=5.72u w=5.72u
X8 sump cbp cap_cmim l=5u w=5.72u
X9 sumn cfn cap_cmim l=5.72u w=5.72u
X10 outp sump outn vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw1 sump vss 10f
Cw2 cap sump 1f
Cw3 sumn sump 2e-15
Cw4 vdd sump 0.003p
Cw5 cfn sumn 5f
.ends couvra_mdac
