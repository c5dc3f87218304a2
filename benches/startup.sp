couvra bias start-up against a forced reference

* device under test, supply ramp from 0 v in 1 us
vramp ramp 0 pwl(0 0 1u {vdd})
rramp ramp vdd 10
xdut vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias

* stage loads
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
vm4 ib4 d4 0
vm5 ib5 d5 0
vm6 ib6 d6 0
xmd1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u
xmd2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u
xmd3 d3 d3 0 0 sg13_lv_nmos w=4u l=1u
xmd4 d4 d4 0 0 sg13_lv_nmos w=4u l=1u
xmd5 d5 d5 0 0 sg13_lv_nmos w=4u l=1u
xmd6 d6 d6 0 0 sg13_lv_nmos w=4u l=1u

* reference in the wanted state
* The reference has a steady supply, its core starts near the wanted state through .ic, and its start-up
* gate is held at ground. Its currents are then those of the wanted state with the start-up leg off, and
* any extra supply current of xdut is taken as start-up leg current.
vfix fix 0 {vdd}
rfix fix rvdd 10
xref rvdd 0 rb1 rb2 rb3 rb4 rb5 rb6 couvra_bias
vhold xref.st 0 0

* stage loads
vr1 rb1 r1 0
vr2 rb2 r2 0
vr3 rb3 r3 0
vr4 rb4 r4 0
vr5 rb5 r5 0
vr6 rb6 r6 0
xmr1 r1 r1 0 0 sg13_lv_nmos w=4u l=1u
xmr2 r2 r2 0 0 sg13_lv_nmos w=4u l=1u
xmr3 r3 r3 0 0 sg13_lv_nmos w=4u l=1u
xmr4 r4 r4 0 0 sg13_lv_nmos w=4u l=1u
xmr5 r5 r5 0 0 sg13_lv_nmos w=4u l=1u
xmr6 r6 r6 0 0 sg13_lv_nmos w=4u l=1u
.ic v(xref.vn)=0.4

.option method=gear reltol=1e-4

.control
set num_threads=1
option numdgt=7
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vramp) i(vfix)
tran 5n 5u
wrdata startup.txt i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vramp) i(vfix)
.endc
.end
