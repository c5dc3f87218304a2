couvra clock generator phase timing

vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
rclock source clk 50
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 couvra_clockgen

* 0.6 pf per phase line
xcl1 p1 0 cap_cmim w=20u l=20u
xcl2 p1b 0 cap_cmim w=20u l=20u
xcl3 p1e 0 cap_cmim w=20u l=20u
xcl4 p1eb 0 cap_cmim w=20u l=20u
xcl5 p2 0 cap_cmim w=20u l=20u
xcl6 p2b 0 cap_cmim w=20u l=20u
xcl7 p2e 0 cap_cmim w=20u l=20u
xcl8 p2eb 0 cap_cmim w=20u l=20u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vsupply)
tran 5p 100n
meas tran supply find v(vdd) at=50n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* crossings after 60 ns: p1 falls, p2 rises, p2 falls, p1 rises
meas tran p1_up when v(p1)=half rise=1 td=60n
meas tran p1_down when v(p1)=half fall=1 td=60n
meas tran p1b_up when v(p1b)=half rise=1 td=60n
meas tran p1b_down when v(p1b)=half fall=1 td=60n
meas tran p1e_up when v(p1e)=half rise=1 td=60n
meas tran p1e_down when v(p1e)=half fall=1 td=60n
meas tran p1eb_up when v(p1eb)=half rise=1 td=60n
meas tran p1eb_down when v(p1eb)=half fall=1 td=60n
meas tran p2_up when v(p2)=half rise=1 td=60n
meas tran p2_down when v(p2)=half fall=1 td=60n
meas tran p2b_up when v(p2b)=half rise=1 td=60n
meas tran p2b_down when v(p2b)=half fall=1 td=60n
meas tran p2e_up when v(p2e)=half rise=1 td=60n
meas tran p2e_down when v(p2e)=half fall=1 td=60n
meas tran p2eb_up when v(p2eb)=half rise=1 td=60n
meas tran p2eb_down when v(p2eb)=half fall=1 td=60n

* edges
meas tran p1_tr trig v(p1) val=low rise=1 td=60n targ v(p1) val=high rise=1 td=60n
meas tran p1_tf trig v(p1) val=high fall=1 td=60n targ v(p1) val=low fall=1 td=60n
meas tran p1b_tr trig v(p1b) val=low rise=1 td=60n targ v(p1b) val=high rise=1 td=60n
meas tran p1b_tf trig v(p1b) val=high fall=1 td=60n targ v(p1b) val=low fall=1 td=60n
meas tran p1e_tr trig v(p1e) val=low rise=1 td=60n targ v(p1e) val=high rise=1 td=60n
meas tran p1e_tf trig v(p1e) val=high fall=1 td=60n targ v(p1e) val=low fall=1 td=60n
meas tran p1eb_tr trig v(p1eb) val=low rise=1 td=60n targ v(p1eb) val=high rise=1 td=60n
meas tran p1eb_tf trig v(p1eb) val=high fall=1 td=60n targ v(p1eb) val=low fall=1 td=60n
meas tran p2_tr trig v(p2) val=low rise=1 td=60n targ v(p2) val=high rise=1 td=60n
meas tran p2_tf trig v(p2) val=high fall=1 td=60n targ v(p2) val=low fall=1 td=60n
meas tran p2b_tr trig v(p2b) val=low rise=1 td=60n targ v(p2b) val=high rise=1 td=60n
meas tran p2b_tf trig v(p2b) val=high fall=1 td=60n targ v(p2b) val=low fall=1 td=60n
meas tran p2e_tr trig v(p2e) val=low rise=1 td=60n targ v(p2e) val=high rise=1 td=60n
meas tran p2e_tf trig v(p2e) val=high fall=1 td=60n targ v(p2e) val=low fall=1 td=60n
meas tran p2eb_tr trig v(p2eb) val=low rise=1 td=60n targ v(p2eb) val=high rise=1 td=60n
meas tran p2eb_tf trig v(p2eb) val=high fall=1 td=60n targ v(p2eb) val=low fall=1 td=60n
meas tran current avg i(vsupply) from=50n to=100n

* early lead
let lead = vector(4)
let lead[0] = p1_down - p1e_down
let lead[1] = p2_down - p2e_down
let lead[2] = p1b_up - p1eb_up
let lead[3] = p2b_up - p2eb_up

* early phases rise with their late phases or after them
let rise = vector(4)
let rise[0] = p1e_up - p1_up
let rise[1] = p2e_up - p2_up
let rise[2] = p1eb_down - p1b_down
let rise[3] = p2eb_down - p2b_down

* non-overlap, true lines and complements
* ngspice has no two-argument min or max, so both are written with abs.
let gap = vector(4)
let gap[0] = (p2_up + p2e_up - abs(p2_up - p2e_up))/2 - (p1_down + p1e_down + abs(p1_down - p1e_down))/2
let gap[1] = (p1_up + p1e_up - abs(p1_up - p1e_up))/2 - (p2_down + p2e_down + abs(p2_down - p2e_down))/2
let gap[2] = (p2b_down + p2eb_down - abs(p2b_down - p2eb_down))/2 - (p1b_up + p1eb_up + abs(p1b_up - p1eb_up))/2
let gap[3] = (p1b_down + p1eb_down - abs(p1b_down - p1eb_down))/2 - (p2b_up + p2eb_up + abs(p2b_up - p2eb_up))/2

* complement alignment
let skew = vector(8)
let skew[0] = abs(p1b_up - p1_down)
let skew[1] = abs(p1b_down - p1_up)
let skew[2] = abs(p1eb_up - p1e_down)
let skew[3] = abs(p1eb_down - p1e_up)
let skew[4] = abs(p2b_up - p2_down)
let skew[5] = abs(p2b_down - p2_up)
let skew[6] = abs(p2eb_up - p2e_down)
let skew[7] = abs(p2eb_down - p2e_up)

* slowest edge
let edge = vector(16)
let edge[0] = p1_tr
let edge[1] = p1_tf
let edge[2] = p1b_tr
let edge[3] = p1b_tf
let edge[4] = p1e_tr
let edge[5] = p1e_tf
let edge[6] = p1eb_tr
let edge[7] = p1eb_tf
let edge[8] = p2_tr
let edge[9] = p2_tf
let edge[10] = p2b_tr
let edge[11] = p2b_tf
let edge[12] = p2e_tr
let edge[13] = p2e_tf
let edge[14] = p2eb_tr
let edge[15] = p2eb_tf

let lead_ns = 1e9*vecmin(lead)
let lead_max_ns = 1e9*vecmax(lead)
let early_rise_ns = 1e9*vecmin(rise)
let gap_ns = 1e9*vecmin(gap)
let gap_max_ns = 1e9*vecmax(gap)
let edge_ns = 1e9*vecmax(edge)
let skew_ns = 1e9*vecmax(skew)
let power_mw = -1e3*current*supply
echo lead_ns = $&lead_ns
echo lead_max_ns = $&lead_max_ns
echo early_rise_ns = $&early_rise_ns
echo gap_ns = $&gap_ns
echo gap_max_ns = $&gap_max_ns
echo edge_ns = $&edge_ns
echo skew_ns = $&skew_ns
echo power_mw = $&power_mw
.endc
.end
