couvra mdac loops in amplify, stage 1 and last stage, Tian probes at fb and cmc/cmg

.include $ROOT/spice/couvra_stage.sp
.include $ROOT/spice/couvra_flash.sp
.include $ROOT/benches/stage_hold.spi

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node, 10 Gohm, which leaves the loops alone from 1 kHz up
.option method=gear reltol=1e-4 rshunt=1e10 itl1=1000

.control
set num_threads=1

* end-of-amplify levels at zero input, after 6 cycles for the cmfb
tran 0.5n 149n
meas tran sp1 find v(xmdac1.sump) at=149n > /dev/null
meas tran sn1 find v(xmdac1.sumn) at=149n > /dev/null
meas tran cm1 find v(c1) at=149n > /dev/null
meas tran oc1 find v(o1p) at=149n > /dev/null
meas tran on1 find v(o1n) at=149n > /dev/null
meas tran sp6 find v(xmdac6.sump) at=149n > /dev/null
meas tran sn6 find v(xmdac6.sumn) at=149n > /dev/null
meas tran cm6 find v(c6) at=149n > /dev/null
meas tran oc6 find v(o6p) at=149n > /dev/null
meas tran on6 find v(o6n) at=149n > /dev/null
alter vtsp1 dc = sp1
alter vtsn1 dc = sn1
alter vtcm1 dc = cm1
alter vtod1 dc = oc1 - on1
alter vtoc1 dc = (oc1 + on1) / 2
alter vtsp6 dc = sp6
alter vtsn6 dc = sn6
alter vtcm6 dc = cm6
alter vtod6 dc = oc6 - on6
alter vtoc6 dc = (oc6 + on6) / 2
alter rsp1 = 1
alter rsn1 = 1
alter rcm1 = 1
alter lsp1 = 1e12
alter lsn1 = 1e12
alter lcm1 = 1e12
alter rsp6 = 1
alter rsn6 = 1
alter rcm6 = 1
alter lsp6 = 1e12
alter lsn6 = 1e12
alter lcm6 = 1e12
op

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
set broken = 0
if offset > 10
  set broken = 1
end
if margin < 0
  set broken = 1
end

* differential loops, voltage then current injection
alter @vdp1[acmag] = 0.5
alter @vdn1[acmag] = 0.5
ac dec 20 1k 5g
let tv = -(v(o1p) - v(o1n)) / (v(f1p) - v(f1n))
let ota = (v(o1p) - v(o1n)) / (v(xmdac1.sumn) - v(xmdac1.sump))
wrdata loop_ota_first.txt ota
set voltage = $curplot
alter @vdp1[acmag] = 0
alter @vdn1[acmag] = 0
alter @idp1[acmag] = 0.5
alter @idn1[acmag] = 0.5
ac dec 20 1k 5g
let ix = i(vdp1) - i(vdn1)
let ti = ix / (1 - ix)
let tv = {$voltage}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_dm_first.txt loop
alter @idp1[acmag] = 0
alter @idn1[acmag] = 0

alter @vdp6[acmag] = 0.5
alter @vdn6[acmag] = 0.5
ac dec 20 1k 5g
let tv = -(v(o6p) - v(o6n)) / (v(f6p) - v(f6n))
let ota = (v(o6p) - v(o6n)) / (v(xmdac6.sumn) - v(xmdac6.sump))
wrdata loop_ota_last.txt ota
set voltage = $curplot
alter @vdp6[acmag] = 0
alter @vdn6[acmag] = 0
alter @idp6[acmag] = 0.5
alter @idn6[acmag] = 0.5
ac dec 20 1k 5g
let ix = i(vdp6) - i(vdn6)
let ti = ix / (1 - ix)
let tv = {$voltage}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_dm_last.txt loop
alter @idp6[acmag] = 0
alter @idn6[acmag] = 0

* common-mode loops
alter @vcm1[acmag] = 1
ac dec 20 1k 5g
let tv = -v(c1) / v(g1)
set voltage = $curplot
alter @vcm1[acmag] = 0
alter @icm1[acmag] = 1
ac dec 20 1k 5g
let ti = i(vcm1) / (1 - i(vcm1))
let tv = {$voltage}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_cm_first.txt loop
alter @icm1[acmag] = 0

alter @vcm6[acmag] = 1
ac dec 20 1k 5g
let tv = -v(c6) / v(g6)
set voltage = $curplot
alter @vcm6[acmag] = 0
alter @icm6[acmag] = 1
ac dec 20 1k 5g
let ti = i(vcm6) / (1 - i(vcm6))
let tv = {$voltage}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_cm_last.txt loop
alter @icm6[acmag] = 0

* gain with the residue at either end of its range
set swing = 200
foreach level 0.49 -0.49
  alterparam vdiff = $level
  reset
  tran 0.5n 149n
  meas tran sp1 find v(xmdac1.sump) at=149n > /dev/null
  meas tran sn1 find v(xmdac1.sumn) at=149n > /dev/null
  meas tran cm1 find v(c1) at=149n > /dev/null
  meas tran oc1 find v(o1p) at=149n > /dev/null
  meas tran on1 find v(o1n) at=149n > /dev/null
  meas tran sp6 find v(xmdac6.sump) at=149n > /dev/null
  meas tran sn6 find v(xmdac6.sumn) at=149n > /dev/null
  meas tran cm6 find v(c6) at=149n > /dev/null
  meas tran oc6 find v(o6p) at=149n > /dev/null
  meas tran on6 find v(o6n) at=149n > /dev/null
  alter vtsp1 dc = sp1
  alter vtsn1 dc = sn1
  alter vtcm1 dc = cm1
  alter vtod1 dc = oc1 - on1
  alter vtoc1 dc = (oc1 + on1) / 2
  alter vtsp6 dc = sp6
  alter vtsn6 dc = sn6
  alter vtcm6 dc = cm6
  alter vtod6 dc = oc6 - on6
  alter vtoc6 dc = (oc6 + on6) / 2
  alter rsp1 = 1
  alter rsn1 = 1
  alter rcm1 = 1
  alter lsp1 = 1e12
  alter lsn1 = 1e12
  alter lcm1 = 1e12
  alter rsp6 = 1
  alter rsn6 = 1
  alter rcm6 = 1
  alter lsp6 = 1e12
  alter lsn6 = 1e12
  alter lcm6 = 1e12
  op
  let res1 = v(o1p) - v(o1n)
  let res6 = v(o6p) - v(o6n)
  echo "input $level V: residue $&res1 V (stage 1), $&res6 V (last stage)"
  alter @vdp1[acmag] = 0.5
  alter @vdn1[acmag] = 0.5
  alter @vdp6[acmag] = 0.5
  alter @vdn6[acmag] = 0.5
  ac lin 1 1k 1k
  let gain1 = db((v(o1p) - v(o1n)) / (v(xmdac1.sumn) - v(xmdac1.sump)))
  let gain6 = db((v(o6p) - v(o6n)) / (v(xmdac6.sumn) - v(xmdac6.sump)))
  echo "input $level V: gain $&gain1 dB (stage 1), $&gain6 dB (last stage)"
  if gain1 < $swing
    set swing = "$&gain1"
  end
  if gain6 < $swing
    set swing = "$&gain6"
  end
end
echo "ota_gain_swing_db = $swing"

if $broken > 0
  echo "error: operating point outside its checks, loop figures voided"
  echo "pm_deg = 0"
  echo "cm_pm_deg = 0"
  echo "ota_gain_db = 0"
  echo "ota_ugf_mhz = 0"
end
.endc
.end
