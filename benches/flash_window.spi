* flash thresholds from residue windows, one window of strobes for each comparator
* the deck provides the nodes o6p, o6n, k1, k3, k5, p1e, t2, t1, t0 and vdd, and these .csparam values:
* window_tstep, window_tstop, and the first cycle and the number of cycles of each window
* (high_first, high_count, middle_first, middle_count, low_first, low_count)

.control
set num_threads=1
set tstep = "$&window_tstep"
set tstop = "$&window_tstop"
tran $tstep $tstop

* per window: the residue just before each strobe and the decision 10 ns after it
set names = ( high middle low )
set outputs = ( t2 t1 t0 )
set firsts = ( $&high_first $&middle_first $&low_first )
set counts = ( $&high_count $&middle_count $&low_count )
let half = v(vdd)[0] / 2
let k3mv = 0
let count = 0
foreach window 1 2 3
  set name = $names[$window]
  set output = $outputs[$window]
  set first = $firsts[$window]
  set steps = $counts[$window]
  let below = -10
  let above = 10
  let ideal = 0
  let step = 0
  while step < $steps
    let start = 25e-9 * ($first + step + 1) + 10e-9
    let strobe = -1
    meas tran strobe when v(p1e)=$&half fall=1 td=$&start > /dev/null
    if strobe < 0
      echo "error: no strobe after $&start s"
      quit 1
    end
    let before = strobe - 20e-12
    let after = strobe + 10e-9
    let outp = -100
    let outn = -100
    let decision = -100
    let upper = -100
    let lower = -100
    let centre = -100
    meas tran outp find v(o6p) at=$&before > /dev/null
    meas tran outn find v(o6n) at=$&before > /dev/null
    meas tran decision find v($output) at=$&after > /dev/null
    meas tran upper find v(k5) at=$&before > /dev/null
    meas tran lower find v(k1) at=$&before > /dev/null
    meas tran centre find v(k3) at=$&before > /dev/null
    if decision < -99
      echo "error: no decision read at $&after s"
      quit 1
    end
    let residue = outp - outn
    echo "$name comparator, strobe at $&strobe s: residue $&residue V, decision $&decision V"
    if $window = 1
      let ideal = ideal + (upper - lower) / $steps
    end
    if $window = 3
      let ideal = ideal + (lower - upper) / $steps
    end
    let k3mv = k3mv + 1e3 * ((outp + outn) / 2 - centre)
    let count = count + 1
    if decision > half
      if residue < above
        let above = residue
      end
    else
      if residue > below
        let below = residue
      end
    end
    let step = step + 1
  end

  * threshold halfway between the highest low and the lowest high decision
  if below < -9
    echo "error: $name comparator decided high over its whole window"
    quit 1
  end
  if above > 9
    echo "error: $name comparator decided low over its whole window"
    quit 1
  end
  let error = 1e3 * ((below + above) / 2 - ideal)
  let spread = 1e3 * (above - below)
  echo "$name comparator: last low at $&below V, first high at $&above V, ideal $&ideal V"
  echo "{$name}_mv = $&error"
  echo "{$name}_gap_mv = $&spread"
end
let k3mv = k3mv / count
echo "output_cm_mv = $&k3mv"
.endc
