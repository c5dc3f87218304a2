comparator time case: no couvra_comparator is defined, which must fail

.param vdd=1.2
.include ../../benches/comparator_time.spi
.end
