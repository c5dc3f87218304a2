comparator time case: q never rises, a wrong decision, which must fail

.param vdd=1.2

* stand-in comparator with edges at known times and a supply current of exactly 50 uA
* clk crosses half of vdd 50 ps after each rising edge of its source: 55.05 ns and 105.05 ns
.subckt couvra_comparator inp inn thp thn clk q qb vdd vss
vq q vss pwl(0 0)
vqb qb vss pwl(0 1.2)
iload vdd vss 50u
.ends

.include ../../benches/comparator_time.spi
.end
