couvra clock generator phase and reset timing

vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
rclock source clk 50
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb r1 r1b r2 r2b vdd 0 couvra_clockgen

* 0.6 pf on every phase and reset line
xcl1 p1 0 cap_cmim w=20u l=20u
xcl2 p1b 0 cap_cmim w=20u l=20u
xcl3 p1e 0 cap_cmim w=20u l=20u
xcl4 p1eb 0 cap_cmim w=20u l=20u
xcl5 p2 0 cap_cmim w=20u l=20u
xcl6 p2b 0 cap_cmim w=20u l=20u
xcl7 p2e 0 cap_cmim w=20u l=20u
xcl8 p2eb 0 cap_cmim w=20u l=20u
xcl9 r1 0 cap_cmim w=20u l=20u
xcl10 r1b 0 cap_cmim w=20u l=20u
xcl11 r2 0 cap_cmim w=20u l=20u
xcl12 r2b 0 cap_cmim w=20u l=20u

* one mdac of each parity on a supply of its own, so that the clearances are read on its own buffered phases
* Both take D = +1, which switches cap and cbp to refp and can and cbn to refn in every
* amplify phase, the case in which a reset overlap would tie refp to refn.
vstages vdda 0 {vdd}
vrefp refp 0 0.85
vrefn refn 0 0.35
vk3 k3 0 0.5375
vinput input 0 0.6
xbias vdda 0 ib1 ib2 ib3 ib4 ib5 ib6 couvra_bias
xd3 ib3 ib3 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd4 ib4 ib4 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd5 ib5 ib5 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xd6 ib6 ib6 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 $ same as the stage diode
xodd input input op on op on refp refn refn k3 p1 p1b p1e p2 p2b p2e r1 r1b vdda vdda ib1 codd codd vdda 0 couvra_mdac
xeven input input ep en ep en refp refn refn k3 p2 p2b p2e p1 p1b p1e r2 r2b vdda vdda ib2 ceven ceven vdda 0 couvra_mdac

* a sampling network of each parity holds +0.2 V through the gap after it samples, in which
* the other parity's reset runs; the load has no amplifier, so nothing else moves its charge
vinputp inputp 0 0.7
vinputn inputn 0 0.5
xhold1 inputp inputn refn p1 p1b p1e p1eb r1 r1b vdda 0 couvra_load
xhold2 inputp inputn refn p2 p2b p2e p2eb r2 r2b vdda 0 couvra_load

.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(r1) v(r1b) v(r2) v(r2b) i(vsupply)
+ xodd.rsl xodd.rsbl xodd.pal xodd.pabl xodd.gap xodd.gbp xodd.han xodd.hbn xodd.psl xodd.psbl
+ xeven.rsl xeven.rsbl xeven.pal xeven.pabl xeven.gap xeven.gbp xeven.han xeven.hbn xeven.psl xeven.psbl
+ xhold1.sump xhold1.sumn xhold1.cfp xhold1.cfn xhold1.cap xhold1.can xhold1.cbp xhold1.cbn xhold1.psl
+ xhold2.sump xhold2.sumn xhold2.cfp xhold2.cfn xhold2.cap xhold2.can xhold2.cbp xhold2.cbn xhold2.psl
tran 5p 76n 0 20p
meas tran supply find v(vdd) at=50n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* crossings after 35 ns: p1 falls, p2 rises, p2 falls, p1 rises
meas tran p1_up when v(p1)=half rise=1 td=35n
meas tran p1_down when v(p1)=half fall=1 td=35n
meas tran p1b_up when v(p1b)=half rise=1 td=35n
meas tran p1b_down when v(p1b)=half fall=1 td=35n
meas tran p1e_up when v(p1e)=half rise=1 td=35n
meas tran p1e_down when v(p1e)=half fall=1 td=35n
meas tran p1eb_up when v(p1eb)=half rise=1 td=35n
meas tran p1eb_down when v(p1eb)=half fall=1 td=35n
meas tran p2_up when v(p2)=half rise=1 td=35n
meas tran p2_down when v(p2)=half fall=1 td=35n
meas tran p2b_up when v(p2b)=half rise=1 td=35n
meas tran p2b_down when v(p2b)=half fall=1 td=35n
meas tran p2e_up when v(p2e)=half rise=1 td=35n
meas tran p2e_down when v(p2e)=half fall=1 td=35n
meas tran p2eb_up when v(p2eb)=half rise=1 td=35n
meas tran p2eb_down when v(p2eb)=half fall=1 td=35n
meas tran r1_up when v(r1)=half rise=1 td=35n
meas tran r1_down when v(r1)=half fall=1 td=35n
meas tran r1b_up when v(r1b)=half rise=1 td=35n
meas tran r1b_down when v(r1b)=half fall=1 td=35n
meas tran r2_up when v(r2)=half rise=1 td=35n
meas tran r2_down when v(r2)=half fall=1 td=35n
meas tran r2b_up when v(r2b)=half rise=1 td=35n
meas tran r2b_down when v(r2b)=half fall=1 td=35n

* the late early-phase falls that end each amplify window
meas tran p1e_end when v(p1e)=half fall=2 td=35n
meas tran p2e_end when v(p2e)=half fall=1 td=35n

* edges
meas tran p1_tr trig v(p1) val=low rise=1 td=35n targ v(p1) val=high rise=1 td=35n
meas tran p1_tf trig v(p1) val=high fall=1 td=35n targ v(p1) val=low fall=1 td=35n
meas tran p1b_tr trig v(p1b) val=low rise=1 td=35n targ v(p1b) val=high rise=1 td=35n
meas tran p1b_tf trig v(p1b) val=high fall=1 td=35n targ v(p1b) val=low fall=1 td=35n
meas tran p1e_tr trig v(p1e) val=low rise=1 td=35n targ v(p1e) val=high rise=1 td=35n
meas tran p1e_tf trig v(p1e) val=high fall=1 td=35n targ v(p1e) val=low fall=1 td=35n
meas tran p1eb_tr trig v(p1eb) val=low rise=1 td=35n targ v(p1eb) val=high rise=1 td=35n
meas tran p1eb_tf trig v(p1eb) val=high fall=1 td=35n targ v(p1eb) val=low fall=1 td=35n
meas tran p2_tr trig v(p2) val=low rise=1 td=35n targ v(p2) val=high rise=1 td=35n
meas tran p2_tf trig v(p2) val=high fall=1 td=35n targ v(p2) val=low fall=1 td=35n
meas tran p2b_tr trig v(p2b) val=low rise=1 td=35n targ v(p2b) val=high rise=1 td=35n
meas tran p2b_tf trig v(p2b) val=high fall=1 td=35n targ v(p2b) val=low fall=1 td=35n
meas tran p2e_tr trig v(p2e) val=low rise=1 td=35n targ v(p2e) val=high rise=1 td=35n
meas tran p2e_tf trig v(p2e) val=high fall=1 td=35n targ v(p2e) val=low fall=1 td=35n
meas tran p2eb_tr trig v(p2eb) val=low rise=1 td=35n targ v(p2eb) val=high rise=1 td=35n
meas tran p2eb_tf trig v(p2eb) val=high fall=1 td=35n targ v(p2eb) val=low fall=1 td=35n
meas tran r1_tr trig v(r1) val=low rise=1 td=35n targ v(r1) val=high rise=1 td=35n
meas tran r1_tf trig v(r1) val=high fall=1 td=35n targ v(r1) val=low fall=1 td=35n
meas tran r1b_tr trig v(r1b) val=low rise=1 td=35n targ v(r1b) val=high rise=1 td=35n
meas tran r1b_tf trig v(r1b) val=high fall=1 td=35n targ v(r1b) val=low fall=1 td=35n
meas tran r2_tr trig v(r2) val=low rise=1 td=35n targ v(r2) val=high rise=1 td=35n
meas tran r2_tf trig v(r2) val=high fall=1 td=35n targ v(r2) val=low fall=1 td=35n
meas tran r2b_tr trig v(r2b) val=low rise=1 td=35n targ v(r2b) val=high rise=1 td=35n
meas tran r2b_tf trig v(r2b) val=high fall=1 td=35n targ v(r2b) val=low fall=1 td=35n
meas tran current avg i(vsupply) from=26n to=76n

* each mdac's reset gates and the gates on either side of its gap
* The odd mdac's gap follows the clock's rise at 51 ns, the even mdac's its fall at 38.5 ns.
* The dac gates are one nand or nor after pal, so they turn off last.
meas tran odd_rsl_up when v(xodd.rsl)=half rise=1 td=35n
meas tran odd_rsl_down when v(xodd.rsl)=half fall=1 td=35n
meas tran odd_rsbl_down when v(xodd.rsbl)=half fall=1 td=35n
meas tran odd_rsbl_up when v(xodd.rsbl)=half rise=1 td=35n
meas tran odd_pal_down when v(xodd.pal)=half fall=1 td=35n
meas tran odd_pabl_up when v(xodd.pabl)=half rise=1 td=35n
meas tran odd_gap_up when v(xodd.gap)=half rise=1 td=35n
meas tran odd_gbp_up when v(xodd.gbp)=half rise=1 td=35n
meas tran odd_han_down when v(xodd.han)=half fall=1 td=35n
meas tran odd_hbn_down when v(xodd.hbn)=half fall=1 td=35n
meas tran odd_psl_up when v(xodd.psl)=half rise=1 td=35n
meas tran odd_psbl_down when v(xodd.psbl)=half fall=1 td=35n
meas tran even_rsl_up when v(xeven.rsl)=half rise=1 td=35n
meas tran even_rsl_down when v(xeven.rsl)=half fall=1 td=35n
meas tran even_rsbl_down when v(xeven.rsbl)=half fall=1 td=35n
meas tran even_rsbl_up when v(xeven.rsbl)=half rise=1 td=35n
meas tran even_pal_down when v(xeven.pal)=half fall=1 td=35n
meas tran even_pabl_up when v(xeven.pabl)=half rise=1 td=35n
meas tran even_gap_up when v(xeven.gap)=half rise=1 td=35n
meas tran even_gbp_up when v(xeven.gbp)=half rise=1 td=35n
meas tran even_han_down when v(xeven.han)=half fall=1 td=35n
meas tran even_hbn_down when v(xeven.hbn)=half fall=1 td=35n
meas tran even_psl_up when v(xeven.psl)=half rise=1 td=35n
meas tran even_psbl_down when v(xeven.psbl)=half fall=1 td=35n

* held sample: the array's charge over its capacitance, from the gap after sampling to the
* other parity's sampling phase, where an amplify phase would start
* Cf is four units and each Cs half two, so the weights are exact at every corner. The hold
* starts when the bottom plates open.
let held1 = (2*(v(xhold1.cfp) - v(xhold1.cfn)) + v(xhold1.cap) - v(xhold1.can) + v(xhold1.cbp) - v(xhold1.cbn))/4 - v(xhold1.sump) + v(xhold1.sumn)
let held2 = (2*(v(xhold2.cfp) - v(xhold2.cfn)) + v(xhold2.cap) - v(xhold2.can) + v(xhold2.cbp) - v(xhold2.cbn))/4 - v(xhold2.sump) + v(xhold2.sumn)
meas tran hold1_from when v(xhold1.psl)=low fall=1 td=35n
meas tran hold1_to when v(xhold2.psl)=low rise=1 td=35n
meas tran hold2_from when v(xhold2.psl)=low fall=1 td=35n
meas tran hold2_to when v(xhold1.psl)=low rise=1 td=35n
meas tran held1_from find held1 at=$&hold1_from
meas tran held1_to find held1 at=$&hold1_to
meas tran held2_from find held2 at=$&hold2_from
meas tran held2_to find held2 at=$&hold2_to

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

* amplify phase rise to the next stage's early phase fall, odd and even stages
let window = vector(2)
let window[0] = p2e_end - p2_up
let window[1] = p1e_end - p1_up

* complement alignment
let skew = vector(12)
let skew[0] = abs(p1b_up - p1_down)
let skew[1] = abs(p1b_down - p1_up)
let skew[2] = abs(p1eb_up - p1e_down)
let skew[3] = abs(p1eb_down - p1e_up)
let skew[4] = abs(p2b_up - p2_down)
let skew[5] = abs(p2b_down - p2_up)
let skew[6] = abs(p2eb_up - p2e_down)
let skew[7] = abs(p2eb_down - p2e_up)
let skew[8] = abs(r1b_up - r1_down)
let skew[9] = abs(r1b_down - r1_up)
let skew[10] = abs(r2b_up - r2_down)
let skew[11] = abs(r2b_down - r2_up)

* slowest edge
let edge = vector(24)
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
let edge[16] = r1_tr
let edge[17] = r1_tf
let edge[18] = r1b_tr
let edge[19] = r1b_tf
let edge[20] = r2_tr
let edge[21] = r2_tf
let edge[22] = r2b_tr
let edge[23] = r2b_tf

* reset pulse on each mdac's own gates: nmos high time and pmos low time
let width = vector(4)
let width[0] = odd_rsl_down - odd_rsl_up
let width[1] = odd_rsbl_up - odd_rsbl_down
let width[2] = even_rsl_down - even_rsl_up
let width[3] = even_rsbl_up - even_rsbl_down

* first reset gate on after the last amplify gate off: pal, pabl and the four dac gates
* that D = +1 drives
let amplify_off = vector(12)
let amplify_off[0] = odd_pal_down
let amplify_off[1] = odd_pabl_up
let amplify_off[2] = odd_gap_up
let amplify_off[3] = odd_gbp_up
let amplify_off[4] = odd_han_down
let amplify_off[5] = odd_hbn_down
let amplify_off[6] = even_pal_down
let amplify_off[7] = even_pabl_up
let amplify_off[8] = even_gap_up
let amplify_off[9] = even_gbp_up
let amplify_off[10] = even_han_down
let amplify_off[11] = even_hbn_down
let on_clear = vector(2)
let on_clear[0] = (odd_rsl_up + odd_rsbl_down - abs(odd_rsl_up - odd_rsbl_down))/2 - vecmax(amplify_off[0,5])
let on_clear[1] = (even_rsl_up + even_rsbl_down - abs(even_rsl_up - even_rsbl_down))/2 - vecmax(amplify_off[6,11])

* first sampling gate on after the last reset gate off: psl, psbl and the pse pin
let sample_on = vector(6)
let sample_on[0] = odd_psl_up
let sample_on[1] = odd_psbl_down
let sample_on[2] = p1e_up
let sample_on[3] = even_psl_up
let sample_on[4] = even_psbl_down
let sample_on[5] = p2e_up
let off_clear = vector(2)
let off_clear[0] = vecmin(sample_on[0,2]) - (odd_rsl_down + odd_rsbl_up + abs(odd_rsl_down - odd_rsbl_up))/2
let off_clear[1] = vecmin(sample_on[3,5]) - (even_rsl_down + even_rsbl_up + abs(even_rsl_down - even_rsbl_up))/2

let lead_ns = 1e9*vecmin(lead)
let lead_max_ns = 1e9*vecmax(lead)
let early_rise_ns = 1e9*vecmin(rise)
let gap_ns = 1e9*vecmin(gap)
let gap_max_ns = 1e9*vecmax(gap)
let window_ns = 1e9*vecmin(window)
let edge_ns = 1e9*vecmax(edge)
let skew_ns = 1e9*vecmax(skew)
let reset_width_ns = 1e9*vecmin(width)
let reset_on_clear_ns = 1e9*vecmin(on_clear)
let reset_off_clear_ns = 1e9*vecmin(off_clear)
let hold_mv = 1e3*(held1_from + held2_from - abs(held1_from - held2_from))/2
let hold_change_mv = 1e3*(abs(held1_to - held1_from) + abs(held2_to - held2_from) + abs(abs(held1_to - held1_from) - abs(held2_to - held2_from)))/2
let power_mw = -1e3*current*supply
echo lead_ns = $&lead_ns
echo lead_max_ns = $&lead_max_ns
echo early_rise_ns = $&early_rise_ns
echo gap_ns = $&gap_ns
echo gap_max_ns = $&gap_max_ns
echo window_ns = $&window_ns
echo edge_ns = $&edge_ns
echo skew_ns = $&skew_ns
echo reset_width_ns = $&reset_width_ns
echo reset_on_clear_ns = $&reset_on_clear_ns
echo reset_off_clear_ns = $&reset_off_clear_ns
echo hold_mv = $&hold_mv
echo hold_change_mv = $&hold_change_mv
echo power_mw = $&power_mw
.endc
.end
