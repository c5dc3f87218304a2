couvra mdac loops in amplify, stage 1 and last stage, Tian probes at fb and cmc/cmg

.include $ROOT/spice/couvra_stage.sp
.include $ROOT/spice/couvra_flash.sp
.include $ROOT/benches/stage_hold.spi

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node, 10 Gohm, which leaves the loops alone from 1 kHz up
* trapezoidal integration gave the same figures as gear in 20 % less time
* a current tolerance of 100 pA, as in the whole-converter decks, because Magic's extraction at
* ff_cold stopped with a time step too small on refp at 1 pA
* gmin of 10 pS instead of 1 pS, under the 100 pS shunt on every node: on the redrawn MDAC's
* extraction at ff_cold every operating point after the transient failed gmin and source
* stepping at 1 pS, and ngspice's fallback, a pseudo-transient through the 1e12 H holds,
* returned outputs 0.68 V off their holds, which the deck's check then voided
* itl1=100: every operating point of the redrawn MDAC's extraction fails plain Newton and is
* found by gmin stepping, so 1,000 Newton iterations first took the run at ss_hot past its
* 20-minute limit in CI; at 100 the same deck took 6.3 CPU minutes with the same figures
.option klu rshunt=1e10 itl1=100 method=trap abstol=1e-10 gmin=1e-11

.control
set num_threads=1

* end-of-amplify levels at zero (level 0), -swing (1) and +swing (2), from one transient
tran 0.5n 250n
set tranplot = $curplot
let hsp1 = vector(3)
let hsn1 = vector(3)
let hcm1 = vector(3)
let hop1 = vector(3)
let hon1 = vector(3)
let hsp6 = vector(3)
let hsn6 = vector(3)
let hcm6 = vector(3)
let hop6 = vector(3)
let hon6 = vector(3)
foreach k 0 1 2
  set at = 199e-9
  if $k = 1
    set at = 224e-9
  end
  if $k = 2
    set at = 249e-9
  end
  meas tran m find v(xmdac1.sump) at=$at > /dev/null
  let hsp1[$k] = m
  meas tran m find v(xmdac1.sumn) at=$at > /dev/null
  let hsn1[$k] = m
  meas tran m find v(c1) at=$at > /dev/null
  let hcm1[$k] = m
  meas tran m find v(o1p) at=$at > /dev/null
  let hop1[$k] = m
  meas tran m find v(o1n) at=$at > /dev/null
  let hon1[$k] = m
  meas tran m find v(xmdac6.sump) at=$at > /dev/null
  let hsp6[$k] = m
  meas tran m find v(xmdac6.sumn) at=$at > /dev/null
  let hsn6[$k] = m
  meas tran m find v(c6) at=$at > /dev/null
  let hcm6[$k] = m
  meas tran m find v(o6p) at=$at > /dev/null
  let hop6[$k] = m
  meas tran m find v(o6n) at=$at > /dev/null
  let hon6[$k] = m
end

* the holds now short each capacitor-only node and each output to its target at dc and
* open above 1 Hz; every ac analysis after this uses the operating point just found
alter lsp1 = 1e12
alter lsn1 = 1e12
alter lcm1 = 1e12
alter lsp6 = 1e12
alter lsn6 = 1e12
alter lcm6 = 1e12
alter rop1 = 1
alter ron1 = 1
alter rop6 = 1
alter ron6 = 1
alter lop1 = 1e12
alter lon1 = 1e12
alter lop6 = 1e12
alter lon6 = 1e12
option noopac

set broken = 0
set lowest = 200
set foldmin = 10
set foldmax = -10
set sourcemin = 10
set sourcemax = -10
foreach k 0 1 2
  * the residue extremes mean nothing once the zero level has failed its checks
  if $broken > 0
    break
  end
  setplot $tranplot
  alter vtsp1 dc = hsp1[$k]
  alter vtsn1 dc = hsn1[$k]
  alter vtcm1 dc = hcm1[$k]
  alter vtod1 dc = hop1[$k] - hon1[$k]
  alter vtoc1 dc = (hop1[$k] + hon1[$k]) / 2
  alter vtsp6 dc = hsp6[$k]
  alter vtsn6 dc = hsn6[$k]
  alter vtcm6 dc = hcm6[$k]
  alter vtod6 dc = hop6[$k] - hon6[$k]
  alter vtoc6 dc = (hop6[$k] + hon6[$k]) / 2
  alter vtop1 dc = hop1[$k]
  alter vton1 dc = hon1[$k]
  alter vtop6 dc = hop6[$k]
  alter vton6 dc = hon6[$k]
  op
  let res1 = v(o1p) - v(o1n)
  let res6 = v(o6p) - v(o6n)
  echo "level $k: residue $&res1 V (stage 1), $&res6 V (last stage)"

  * stack levels, folding nodes above vss and cascode sources under vdd
  let fold = vector(4)
  let fold[0] = v(xmdac1.xota.fp)
  let fold[1] = v(xmdac1.xota.fn)
  let fold[2] = v(xmdac6.xota.fp)
  let fold[3] = v(xmdac6.xota.fn)
  let source = vector(4)
  let source[0] = v(vdd) - v(xmdac1.xota.tp)
  let source[1] = v(vdd) - v(xmdac1.xota.tn)
  let source[2] = v(vdd) - v(xmdac6.xota.tp)
  let source[3] = v(vdd) - v(xmdac6.xota.tn)
  echo "level $k: folding nodes $&fold V, cascode sources $&source V under vdd"
  let edge = vecmin(fold)
  if edge < $foldmin
    set foldmin = "$&edge"
  end
  let edge = vecmax(fold)
  if edge > $foldmax
    set foldmax = "$&edge"
  end
  let edge = vecmin(source)
  if edge < $sourcemin
    set sourcemin = "$&edge"
  end
  let edge = vecmax(source)
  if edge > $sourcemax
    set sourcemax = "$&edge"
  end

  if $k = 0
    * output common mode and output-stack saturation
    let vt4 = 4 * 8.617e-5 * (v(celsius) + 273.15)
    let off1 = 1e3 * ((v(o1p) + v(o1n)) / 2 - v(k3))
    let off6 = 1e3 * ((v(o6p) + v(o6n)) / 2 - v(k3))
    let offset = abs(off1)
    if abs(off6) > offset
      let offset = abs(off6)
    end
    let vds = unitvec(16)
    let vds[0] = v(xmdac1.xota.fp)
    let vds[1] = v(xmdac1.xota.fn)
    let vds[2] = v(o1p) - v(xmdac1.xota.fp)
    let vds[3] = v(o1n) - v(xmdac1.xota.fn)
    let vds[4] = v(xmdac1.xota.tp) - v(o1p)
    let vds[5] = v(xmdac1.xota.tn) - v(o1n)
    let vds[6] = v(vdd) - v(xmdac1.xota.tp)
    let vds[7] = v(vdd) - v(xmdac1.xota.tn)
    let vds[8] = v(xmdac6.xota.fp)
    let vds[9] = v(xmdac6.xota.fn)
    let vds[10] = v(o6p) - v(xmdac6.xota.fp)
    let vds[11] = v(o6n) - v(xmdac6.xota.fn)
    let vds[12] = v(xmdac6.xota.tp) - v(o6p)
    let vds[13] = v(xmdac6.xota.tn) - v(o6n)
    let vds[14] = v(vdd) - v(xmdac6.xota.tp)
    let vds[15] = v(vdd) - v(xmdac6.xota.tn)
    let margin = 1e3 * (vecmin(vds) - vt4)
    echo "output common mode from k3: $&off1 mV (stage 1), $&off6 mV (last stage)"
    echo "output stack drain-source voltages, against 4kT/q = $&vt4 V:"
    print vds
    echo "cm_offset_mv = $&offset"
    echo "sat_margin_mv = $&margin"
    if offset > 10
      set broken = 1
    end
    if margin < 0
      set broken = 1
    end

    * Tian probes, only at an operating point that passed its checks
    if $broken = 0
      * every loop at once: voltage injection, then current injection
      * the differential and common-mode loops are orthogonal in the matched circuit at
      * zero residue, and the two positions share only low-impedance nodes
      alter @vdp1[acmag] = 0.5
      alter @vdn1[acmag] = 0.5
      alter @vdp6[acmag] = 0.5
      alter @vdn6[acmag] = 0.5
      alter @vcm1[acmag] = 1
      alter @vcm6[acmag] = 1
      ac dec 20 1k 5g
      let tvd1 = -(v(o1p) - v(o1n)) / (v(f1p) - v(f1n))
      let tvd6 = -(v(o6p) - v(o6n)) / (v(f6p) - v(f6n))
      let tvc1 = -v(c1) / v(g1)
      let tvc6 = -v(c6) / v(g6)
      let ota = (v(o1p) - v(o1n)) / (v(xmdac1.sumn) - v(xmdac1.sump))
      wrdata loop_ota_first.txt ota
      let ota = (v(o6p) - v(o6n)) / (v(xmdac6.sumn) - v(xmdac6.sump))
      wrdata loop_ota_last.txt ota
      * feedback factor, summing-node over fed-back differential voltage
      let beta = (v(xmdac1.sump) - v(xmdac1.sumn)) / (v(f1p) - v(f1n))
      wrdata loop_beta_first.txt beta
      let beta = (v(xmdac6.sump) - v(xmdac6.sumn)) / (v(f6p) - v(f6n))
      wrdata loop_beta_last.txt beta
      set voltage = $curplot
      alter @vdp1[acmag] = 0
      alter @vdn1[acmag] = 0
      alter @vdp6[acmag] = 0
      alter @vdn6[acmag] = 0
      alter @vcm1[acmag] = 0
      alter @vcm6[acmag] = 0
      alter @idp1[acmag] = 0.5
      alter @idn1[acmag] = 0.5
      alter @idp6[acmag] = 0.5
      alter @idn6[acmag] = 0.5
      alter @icm1[acmag] = 1
      alter @icm6[acmag] = 1
      ac dec 20 1k 5g
      let ix = i(vdp1) - i(vdn1)
      let ti = ix / (1 - ix)
      let tv = {$voltage}.tvd1
      let loop = (tv * ti - 1) / (tv + ti + 2)
      wrdata loop_dm_first.txt loop
      let ix = i(vdp6) - i(vdn6)
      let ti = ix / (1 - ix)
      let tv = {$voltage}.tvd6
      let loop = (tv * ti - 1) / (tv + ti + 2)
      wrdata loop_dm_last.txt loop
      let ti = i(vcm1) / (1 - i(vcm1))
      let tv = {$voltage}.tvc1
      let loop = (tv * ti - 1) / (tv + ti + 2)
      wrdata loop_cm_first.txt loop
      let ti = i(vcm6) / (1 - i(vcm6))
      let tv = {$voltage}.tvc6
      let loop = (tv * ti - 1) / (tv + ti + 2)
      wrdata loop_cm_last.txt loop
      alter @idp1[acmag] = 0
      alter @idn1[acmag] = 0
      alter @idp6[acmag] = 0
      alter @idn6[acmag] = 0
      alter @icm1[acmag] = 0
      alter @icm6[acmag] = 0
    else
      echo "outside" > loop_outside_checks.txt
    end
  end

  * gain at this level, one frequency
  alter @vdp1[acmag] = 0.5
  alter @vdn1[acmag] = 0.5
  alter @vdp6[acmag] = 0.5
  alter @vdn6[acmag] = 0.5
  ac lin 1 1k 1k
  let gain1 = db((v(o1p) - v(o1n)) / (v(xmdac1.sumn) - v(xmdac1.sump)))
  let gain6 = db((v(o6p) - v(o6n)) / (v(xmdac6.sumn) - v(xmdac6.sump)))
  echo "level $k: gain $&gain1 dB (stage 1), $&gain6 dB (last stage)"
  if gain1 < $lowest
    set lowest = "$&gain1"
  end
  if gain6 < $lowest
    set lowest = "$&gain6"
  end
  alter @vdp1[acmag] = 0
  alter @vdn1[acmag] = 0
  alter @vdp6[acmag] = 0
  alter @vdn6[acmag] = 0
end

* a failed check sets the figures to 0, so the rows fail with the reason above
if $broken > 0
  echo "operating point outside its checks: loop figures set to 0"
  echo "pm_deg = 0"
  echo "cm_pm_deg = 0"
  echo "ota_gain_db = 0"
  echo "ota_ugf_mhz = 0"
else
  echo "ota_gain_db = $lowest"
  echo "fold_level_min_v = $foldmin"
  echo "fold_level_max_v = $foldmax"
  echo "source_level_min_v = $sourcemin"
  echo "source_level_max_v = $sourcemax"
end
.endc
.end
