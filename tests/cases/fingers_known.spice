* two-finger nmos drawn with alternating diffusions, a one-finger pmos and a capacitor
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.13u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a b cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
.ends cell
