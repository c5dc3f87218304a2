couvra stage 1 thermal noise referred to the input, .noise estimate

* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs at
* frozen phases. Sampling: all noise across the stage 1 capacitors while it tracks, from the
* sampling, top-plate and reset switches, the reference and ladder resistors, the clock and
* bias blocks, and the OTA, integrated from 10 kHz to 100 GHz; the sampled value is referred
* one to one. Amplify: the noise of the closed loop at the stage 1 outputs with stage 2
* tracking them, OTA, flip and DAC switches included, referred to the input by the stage gain
* of 2. The source resistors are noiseless, and flicker noise below 10 kHz is left out because
* it acts as offset within a conversion.

.include $ROOT/spice/couvra_stage.sp
.include $ROOT/spice/couvra_flash.sp
.include $ROOT/benches/stage_hold.spi

* charge sampled on the stage 1 capacitors, as a voltage across cf + cs
bsample sample 0 v=0.5*v(xmdac1.cfp)+0.25*v(xmdac1.cap)+0.25*v(xmdac1.cbp)-v(xmdac1.sump)-0.5*v(xmdac1.cfn)-0.25*v(xmdac1.can)-0.25*v(xmdac1.cbn)+v(xmdac1.sumn)

* check that the kit's rppd is noisy, about 10 kohm
xrcheck rcheck 0 0 rppd w=1u l=38u
ccheck rcheck 0 1p

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node, 1 Gohm, which leaves the loops alone from 1 kHz up and lets the operating point
* converge at ss_cold; the transient only sets the held levels, so trapezoidal integration
* at the default reltol serves it: 2.9 instead of 5.2 CPU minutes at typ, input_uv 218.812
* against 218.807 with gear at reltol 1e-4 (raw ngspice on the deck that signoff wrote)
.option method=trap reltol=1e-3 rshunt=1e9 itl1=1000

.control
set num_threads=1

* the input source only names the noise input, its gain is not used
alter @vinp[acmag] = 1

* levels at the end of sampling (CLK high) and of amplify (CLK low), after 6 cycles for the cmfb
tran 0.5n 149n
meas tran supply find v(vdd) at=149n > /dev/null
meas tran sps find v(xmdac1.sump) at=137n > /dev/null
meas tran sns find v(xmdac1.sumn) at=137n > /dev/null
meas tran cms find v(c1) at=137n > /dev/null
meas tran ops find v(o1p) at=137n > /dev/null
meas tran ons find v(o1n) at=137n > /dev/null
meas tran spa find v(xmdac1.sump) at=149n > /dev/null
meas tran sna find v(xmdac1.sumn) at=149n > /dev/null
meas tran cma find v(c1) at=149n > /dev/null
meas tran opa find v(o1p) at=149n > /dev/null
meas tran ona find v(o1n) at=149n > /dev/null

* rppd check, about 13 nV/rtHz from 10 kohm
noise v(rcheck) vinp dec 1 1k 10k
let rppd_nv = 1e9 * noise1.onoise_spectrum[0]
set rppd = "$&rppd_nv"
echo "rppd check: $rppd nV/rtHz at 1 kHz"
setplot tran1

* sampling
alter vclk dc = supply
alter lsp1 = 1e12
alter lsn1 = 1e12
alter lcm1 = 1e12
alter vtsp1 dc = sps
alter vtsn1 dc = sns
alter vtcm1 dc = cms
alter vtod1 dc = ops - ons
alter vtoc1 dc = (ops + ons) / 2
noise v(sample) vinp dec 20 10k 100g
let sampling = 1e6 * onoise_total
set sampling = "$&sampling"
setplot tran1

* amplify
alter vclk dc = 0
alter vtsp1 dc = spa
alter vtsn1 dc = sna
alter vtcm1 dc = cma
alter vtod1 dc = opa - ona
alter vtoc1 dc = (opa + ona) / 2
noise v(o1p, o1n) vinp dec 20 10k 100g
let amplify = 1e6 * onoise_total / 2

let total = sqrt($sampling^2 + amplify^2)
echo ".noise estimate, input referred: sampling $sampling uV, amplify $&amplify uV"
echo "sampling_uv = $sampling"
echo "amplify_uv = $&amplify"
if $rppd < 5
  echo "error: rppd shows no thermal noise, the estimate is not trusted"
  let total = 1e6
end
echo "input_uv = $&total"
.endc
.end
