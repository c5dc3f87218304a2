comparator time case: q rises 0.5 ns before the strobe at 55 ns, so no decision edge follows it, which must fail

.param vdd=1.2

* stand-in comparator with edges at known times and a supply current of exactly 50 uA
* clk crosses half of vdd 50 ps after each rising edge of its source: 55.05 ns and 105.05 ns
.subckt couvra_comparator inp inn thp thn clk q qb vdd vss
vq q vss pwl(0 0 54.50n 0 54.60n 1.2 105.45n 1.2 105.55n 0)
vqb qb vss pwl(0 0 105.45n 0 105.55n 1.2)
iload vdd vss 50u
.ends

.include ../../benches/comparator_time.spi
.end
