* thresholds of the fifteen comparators in their converter positions, for the model
* included after the corner's header and the cells; the including deck sets the parameters
* cm_input (converter input common mode), cm_stage (stage output common mode at the end of
* amplify) and unit_w, unit_l (the size of one array unit)
* Each comparator has its own input pair, so that one transient moves all fifteen through a
* bisection at once. Sources are changed with alter, which keeps the circuit and with it any
* mismatch drawn when the deck was read.

vsup vdd 0 {vdd}

* references and ladder
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source refp 10
rrefn refn_source refn 10
xladder refp refn k1 k2 k3 k4 k5 0 couvra_ladder

* one strobe at 1 ns from the reset state of the operating point, decision read 4.5 ns later
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
rclk clk_source clk 50

* input common modes
vcmi cmi 0 {cm_input}
vcms cms 0 {cm_stage}

* one array unit, charged at 10 mV/ns so that its current gives its capacitance
xunit unit 0 cap_cmim w={unit_w} l={unit_l}
vunit unit 0 pwl(0 0 5.5n 0.055)

* stage 1 hi
vdp1 sp1 cmi dc 0
vdn1 cmi sn1 dc 0
rp1 sp1 ip1 50
rn1 sn1 in1 50
x1 ip1 in1 k5 k3 clk q1 qb1 vdd 0 couvra_comparator
cq1 q1 0 20f
cqb1 qb1 0 20f

* stage 1 lo
vdp2 sp2 cmi dc 0
vdn2 cmi sn2 dc 0
rp2 sp2 ip2 50
rn2 sn2 in2 50
x2 ip2 in2 k3 k5 clk q2 qb2 vdd 0 couvra_comparator
cq2 q2 0 20f
cqb2 qb2 0 20f

* stage 2 hi
vdp3 sp3 cms dc 0
vdn3 cms sn3 dc 0
rp3 sp3 ip3 50
rn3 sn3 in3 50
x3 ip3 in3 k4 k2 clk q3 qb3 vdd 0 couvra_comparator
cq3 q3 0 20f
cqb3 qb3 0 20f

* stage 2 lo
vdp4 sp4 cms dc 0
vdn4 cms sn4 dc 0
rp4 sp4 ip4 50
rn4 sn4 in4 50
x4 ip4 in4 k2 k4 clk q4 qb4 vdd 0 couvra_comparator
cq4 q4 0 20f
cqb4 qb4 0 20f

* stage 3 hi
vdp5 sp5 cms dc 0
vdn5 cms sn5 dc 0
rp5 sp5 ip5 50
rn5 sn5 in5 50
x5 ip5 in5 k4 k2 clk q5 qb5 vdd 0 couvra_comparator
cq5 q5 0 20f
cqb5 qb5 0 20f

* stage 3 lo
vdp6 sp6 cms dc 0
vdn6 cms sn6 dc 0
rp6 sp6 ip6 50
rn6 sn6 in6 50
x6 ip6 in6 k2 k4 clk q6 qb6 vdd 0 couvra_comparator
cq6 q6 0 20f
cqb6 qb6 0 20f

* stage 4 hi
vdp7 sp7 cms dc 0
vdn7 cms sn7 dc 0
rp7 sp7 ip7 50
rn7 sn7 in7 50
x7 ip7 in7 k4 k2 clk q7 qb7 vdd 0 couvra_comparator
cq7 q7 0 20f
cqb7 qb7 0 20f

* stage 4 lo
vdp8 sp8 cms dc 0
vdn8 cms sn8 dc 0
rp8 sp8 ip8 50
rn8 sn8 in8 50
x8 ip8 in8 k2 k4 clk q8 qb8 vdd 0 couvra_comparator
cq8 q8 0 20f
cqb8 qb8 0 20f

* stage 5 hi
vdp9 sp9 cms dc 0
vdn9 cms sn9 dc 0
rp9 sp9 ip9 50
rn9 sn9 in9 50
x9 ip9 in9 k4 k2 clk q9 qb9 vdd 0 couvra_comparator
cq9 q9 0 20f
cqb9 qb9 0 20f

* stage 5 lo
vdp10 sp10 cms dc 0
vdn10 cms sn10 dc 0
rp10 sp10 ip10 50
rn10 sn10 in10 50
x10 ip10 in10 k2 k4 clk q10 qb10 vdd 0 couvra_comparator
cq10 q10 0 20f
cqb10 qb10 0 20f

* stage 6 hi
vdp11 sp11 cms dc 0
vdn11 cms sn11 dc 0
rp11 sp11 ip11 50
rn11 sn11 in11 50
x11 ip11 in11 k4 k2 clk q11 qb11 vdd 0 couvra_comparator
cq11 q11 0 20f
cqb11 qb11 0 20f

* stage 6 lo
vdp12 sp12 cms dc 0
vdn12 cms sn12 dc 0
rp12 sp12 ip12 50
rn12 sn12 in12 50
x12 ip12 in12 k2 k4 clk q12 qb12 vdd 0 couvra_comparator
cq12 q12 0 20f
cqb12 qb12 0 20f

* flash t0
vdp13 sp13 cms dc 0
vdn13 cms sn13 dc 0
rp13 sp13 ip13 50
rn13 sn13 in13 50
x13 ip13 in13 k1 k5 clk q13 qb13 vdd 0 couvra_comparator
cq13 q13 0 20f
cqb13 qb13 0 20f

* flash t1
vdp14 sp14 cms dc 0
vdn14 cms sn14 dc 0
rp14 sp14 ip14 50
rn14 sn14 in14 50
x14 ip14 in14 k3 k3 clk q14 qb14 vdd 0 couvra_comparator
cq14 q14 0 20f
cqb14 qb14 0 20f

* flash t2
vdp15 sp15 cms dc 0
vdn15 cms sn15 dc 0
rp15 sp15 ip15 50
rn15 sn15 in15 50
x15 ip15 in15 k5 k1 clk q15 qb15 vdd 0 couvra_comparator
cq15 q15 0 20f
cqb15 qb15 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 k1 k2 k3 k4 k5 i(vunit)

* search 64 mV either side of the ideal thresholds, bounds first, to 0.25 mV
* compose would read a negative value as a subtraction from the one before it
let ideal = vector(15) * 0
let ideal[0] = 0.125
let ideal[1] = -0.125
let ideal[2] = 0.125
let ideal[3] = -0.125
let ideal[4] = 0.125
let ideal[5] = -0.125
let ideal[6] = 0.125
let ideal[7] = -0.125
let ideal[8] = 0.125
let ideal[9] = -0.125
let ideal[10] = 0.125
let ideal[11] = -0.125
let ideal[12] = -0.25
let ideal[14] = 0.25
let low = ideal - 0.064
let high = ideal + 0.064
let decision = vector(15) * 0
let runs = 0
while runs < 11
  if runs = 0
    let probe = low
  else
    if runs = 1
      let probe = high
    else
      let probe = (low + high) / 2
    end
  end
  alter vdp1 dc = probe[0] / 2
  alter vdn1 dc = probe[0] / 2
  alter vdp2 dc = probe[1] / 2
  alter vdn2 dc = probe[1] / 2
  alter vdp3 dc = probe[2] / 2
  alter vdn3 dc = probe[2] / 2
  alter vdp4 dc = probe[3] / 2
  alter vdn4 dc = probe[3] / 2
  alter vdp5 dc = probe[4] / 2
  alter vdn5 dc = probe[4] / 2
  alter vdp6 dc = probe[5] / 2
  alter vdn6 dc = probe[5] / 2
  alter vdp7 dc = probe[6] / 2
  alter vdn7 dc = probe[6] / 2
  alter vdp8 dc = probe[7] / 2
  alter vdn8 dc = probe[7] / 2
  alter vdp9 dc = probe[8] / 2
  alter vdn9 dc = probe[8] / 2
  alter vdp10 dc = probe[9] / 2
  alter vdn10 dc = probe[9] / 2
  alter vdp11 dc = probe[10] / 2
  alter vdn11 dc = probe[10] / 2
  alter vdp12 dc = probe[11] / 2
  alter vdn12 dc = probe[11] / 2
  alter vdp13 dc = probe[12] / 2
  alter vdn13 dc = probe[12] / 2
  alter vdp14 dc = probe[13] / 2
  alter vdn14 dc = probe[13] / 2
  alter vdp15 dc = probe[14] / 2
  alter vdn15 dc = probe[14] / 2
  tran 50p 5.5n
  let last = length(time) - 1
  let level = v(vdd)[last] / 2
  let decision[0] = v(q1)[last]
  let decision[1] = v(q2)[last]
  let decision[2] = v(q3)[last]
  let decision[3] = v(q4)[last]
  let decision[4] = v(q5)[last]
  let decision[5] = v(q6)[last]
  let decision[6] = v(q7)[last]
  let decision[7] = v(q8)[last]
  let decision[8] = v(q9)[last]
  let decision[9] = v(q10)[last]
  let decision[10] = v(q11)[last]
  let decision[11] = v(q12)[last]
  let decision[12] = v(q13)[last]
  let decision[13] = v(q14)[last]
  let decision[14] = v(q15)[last]
  let up = decision gt level
  if runs = 0
    if vecmax(up) gt 0.5
      echo "error: a comparator decides high at its lower bound"
      print up
      quit 1
    end
  else
    if runs = 1
      if vecmin(up) lt 0.5
        echo "error: a comparator decides low at its upper bound"
        print up
        quit 1
      end
    else
      let high = up * probe + (1 - up) * high
      let low = up * low + (1 - up) * probe
    end
  end
  let runs = runs + 1
end

* thresholds, ideal ones from the taps, and the unit's capacitance halfway up its ramp
let threshold = (low + high) / 2
let mid = floor(last / 2)
let stage1 = v(k5)[last] - v(k3)[last]
let stages = v(k4)[last] - v(k2)[last]
let flash = v(k5)[last] - v(k1)[last]
let unit_f = -i(vunit)[mid] / 1e7
let index = 0
while index < 15
  let value = threshold[index]
  let number = index + 1
  echo threshold $&number $&value
  let index = index + 1
end
echo taps $&stage1 $&stages $&flash
echo unit $&unit_f
.endc
