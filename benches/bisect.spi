* threshold search for a clocked decision
* the deck provides the parameter vdiff, the nodes q, thp and thn, and these .csparam values:
* bisect_low, bisect_high, bisect_resolution, bisect_tstep, bisect_tstop, bisect_tread, bisect_tideal, bisect_level

.control
set num_threads=1
set low = "$&bisect_low"
set high = "$&bisect_high"
set resolution = "$&bisect_resolution"
set tstep = "$&bisect_tstep"
set tstop = "$&bisect_tstop"
set tread = "$&bisect_tread"
set tideal = "$&bisect_tideal"
set level = "$&bisect_level"
set runs = 0
set searching = 1

while $searching > 0

  * probe the two ends first, then the midpoint
  if $runs = 0
    set probe = $low
  else
    if $runs = 1
      set probe = $high
    else
      let middle = ($low + $high) / 2
      set probe = "$&middle"
    end
  end

  alterparam vdiff = $probe
  reset
  tran $tstep $tstop

  * a failed measure keeps the sentinel
  let sample = -100
  meas tran sample find v(q) at=$tread > /dev/null
  if sample < -99
    echo "error: no decision read at $tread"
    quit 1
  end

  if $runs = 0
    if sample > $level
      echo "error: decision already high at the lower bound $low"
      quit 1
    end
  else
    if $runs = 1
      if sample < $level
        echo "error: decision still low at the upper bound $high"
        quit 1
      end
    else
      if sample > $level
        set high = $probe
      else
        set low = $probe
      end
    end
  end

  let count = $runs + 1
  set runs = "$&count"
  let width = $high - $low
  if $runs > 1
    if width < $resolution
      set searching = 0
    end
  end
  if $runs > 60
    echo "error: search did not converge"
    quit 1
  end
end

* threshold against the ideal one in the last run
let threshold = ($low + $high) / 2
let upper = -100
let lower = -100
meas tran upper find v(thp) at=$tideal > /dev/null
meas tran lower find v(thn) at=$tideal > /dev/null
if upper < -99
  echo "error: thp not read"
  quit 1
end
if lower < -99
  echo "error: thn not read"
  quit 1
end
let error_mv = (threshold - (upper - lower)) * 1000
echo "bisection took $runs runs, found $&threshold V"
echo "offset_mv = $&error_mv"
.endc
