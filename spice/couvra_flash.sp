.subckt couvra_flash vip vin k1 k3 k5 clk t2 t1 t0 vdd vss
xhigh vip vin k5 k1 clk t2 t2b vdd vss couvra_comparator
xmid vip vin k3 k3 clk t1 t1b vdd vss couvra_comparator
xlow vip vin k1 k5 clk t0 t0b vdd vss couvra_comparator
.ends couvra_flash
