* Decision-time measurement of one comparator at 1 mV overdrive: the stimulus, the
* instance xdut of couvra_comparator and the measurement, included by
* benches/comparator_time.sp and by the known-answer cases of tests/test_comparator_time.py.
* The including deck sets {vdd} and supplies couvra_comparator.

vsup vdd 0 {vdd}
vgnd vss 0 0

* threshold pair at the k4 and k2 levels
* fed like the signal, so the kickback is balanced and the threshold is exactly 0.125 V
vthp thp_src 0 0.6
vthn thn_src 0 0.475
rthp thp_src thp 50
rthn thn_src thn 50

* clock, 40 MHz with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* signal 1 mV below, below, above, above and below the threshold, changed during reset
vinp inp_src 0 pwl(0 0.5995 42n 0.5995 42.2n 0.6005 92n 0.6005 92.2n 0.5995)
vinn inn_src 0 pwl(0 0.4755 42n 0.4755 42.2n 0.4745 92n 0.4745 92.2n 0.4755)
rinp inp_src inp 50
rinn inn_src inn 50

xdut inp inn thp thn clk q qb vdd vss couvra_comparator
cq q 0 20f
cqb qb 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) i(vsup)
tran 2p 120n
let supply_volts = vecmax(v(vdd))
let half = supply_volts / 2

* state before and after each strobe, so that memory of the last decision shows
let before_rise = -100
let before_fall = -100
let after_repeat = -100
let after_fall = -100
meas tran before_rise find v(q) at=54n > /dev/null
meas tran after_repeat find v(q) at=79n > /dev/null
meas tran before_fall find v(q) at=104n > /dev/null
meas tran after_fall find v(q) at=118n > /dev/null
if before_rise < -99 or before_rise > half or after_repeat < half or before_fall < half or after_fall < -99 or after_fall > half
  echo "error: a decision was wrong"
  quit 1
end

* edges
let trise = -1
let tfall = -1
let qrise = -1
let qfall = -1
meas tran trise when v(clk)=half rise=3 > /dev/null
meas tran qrise when v(q)=half rise=1 td=50n > /dev/null
meas tran tfall when v(clk)=half rise=5 > /dev/null
meas tran qfall when v(q)=half fall=1 td=100n > /dev/null
if trise < 0 or qrise < trise or tfall < 0 or qfall < tfall
  echo "error: a decision edge was not found"
  quit 1
end
let rise_delay = qrise - trise
let fall_delay = qfall - tfall
let worst = rise_delay
if fall_delay > worst
  let worst = fall_delay
end
let decision = worst * 1e9
meas tran charge integ i(vsup) from=55n to=105n > /dev/null
let supply = -charge * supply_volts / 50n * 1e6
echo "decision_ns = $&decision"
echo "comparator_uw = $&supply"
.endc
