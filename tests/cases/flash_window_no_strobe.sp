flash window case with no strobe

* residue steps by 10 mV each 25 ns, through three windows
.param vdd=1.2
vsup vdd 0 {vdd}
vp1e p1e 0 0
bres res 0 v = floor(time / 25n) < 13 ? 0.20 + 0.01 * (floor(time / 25n) - 3) : floor(time / 25n) < 23 ? -0.045 + 0.01 * (floor(time / 25n) - 13) : -0.34 + 0.01 * (floor(time / 25n) - 23)
bo6p o6p 0 v = 0.5375 + v(res) / 2
bo6n o6n 0 v = 0.5375 - v(res) / 2
vk5 k5 0 0.6625
vk3 k3 0 0.5375
vk1 k1 0 0.4125
bt2 t2 0 v = v(res) > 0.2731 ? {vdd} : 0
bt1 t1 0 v = v(res) > 0.0123 ? {vdd} : 0
bt0 t0 0 v = v(res) > -0.3117 ? {vdd} : 0

.csparam window_tstep=0.1n
.csparam window_tstop=825n
.csparam high_first=2
.csparam high_count=10
.csparam middle_first=12
.csparam middle_count=10
.csparam low_first=22
.csparam low_count=10

.include ../../benches/flash_window.spi
.end
