bisect case with a known threshold 13.7 mV above the pair

.param vdiff=0
.csparam bisect_low=0.025
.csparam bisect_high=0.225
.csparam bisect_resolution=1e-4
.csparam bisect_tstep=0.1n
.csparam bisect_tstop=2n
.csparam bisect_tread=1.5n
.csparam bisect_tideal=1n
.csparam bisect_level=0.6

vinp inp 0 {0.5375 + vdiff / 2}
vinn inn 0 {0.5375 - vdiff / 2}
vthp thp 0 0.6
vthn thn 0 0.475
bq q 0 v = (v(inp) - v(inn)) > (v(thp) - v(thn) + 0.0137) ? 1.2 : 0
rq q 0 1meg

.include ../../benches/bisect.spi
.end
