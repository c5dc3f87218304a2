.subckt couvra_ladder refp refn k1 k2 k3 k4 k5 vss

* resistor string
xr1 refn k1 vss rppd w=1u l=5u $ 1.4 kohm units give 11 kohm in all, 23 uW from the references
xr2 k1 k2 vss rppd w=1u l=5u $ equal unit
xr3 k2 k3 vss rppd w=1u l=5u $ equal unit
xr4 k3 k4 vss rppd w=1u l=5u $ equal unit
xr5 k4 k5 vss rppd w=1u l=5u $ equal unit
xr6 k5 k6 vss rppd w=1u l=5u $ equal unit
xr7 k6 k7 vss rppd w=1u l=5u $ equal unit
xr8 k7 refp vss rppd w=1u l=5u $ equal unit

* tap decoupling
xc1 k1 vss cap_cmim w=73u l=73u $ 8 pF, so the kickback of all fifteen comparators leaves about 1 mV of ripple at the strobes
xc2 k2 vss cap_cmim w=73u l=73u $ same as k1
xc3 k3 vss cap_cmim w=73u l=73u $ same as k1
xc4 k4 vss cap_cmim w=73u l=73u $ same as k1
xc5 k5 vss cap_cmim w=73u l=73u $ same as k1
xc6 k6 vss cap_cmim w=36u l=36u $ 2 pF, no comparator hangs on k6
xc7 k7 vss cap_cmim w=36u l=36u $ 2 pF, no comparator hangs on k7

.ends couvra_ladder
