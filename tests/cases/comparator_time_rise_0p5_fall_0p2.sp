comparator time case: q rises 0.50 ns after the strobe at 55 ns and falls 0.20 ns after that at 105 ns; 0.50 ns, 60 uW

.param vdd=1.2

* stand-in comparator with edges at known times and a supply current of exactly 50 uA
* clk crosses half of vdd 50 ps after each rising edge of its source: 55.05 ns and 105.05 ns
.subckt couvra_comparator inp inn thp thn clk q qb vdd vss
vq q vss pwl(0 0 55.50n 0 55.60n 1.2 105.20n 1.2 105.30n 0)
vqb qb vss pwl(0 0 105.20n 0 105.30n 1.2)
iload vdd vss 50u
.ends

.include ../../benches/comparator_time.spi
.end
