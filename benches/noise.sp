couvra stage 1 thermal noise referred to the input, .noise estimate

* ngspice has no periodic noise analysis, so this is an estimate from .noise runs at frozen
* phases. Sampling: the noise held when the top plate opens, from the sampling, top-plate and
* reset switches, the reference and ladder resistors, the clock and bias blocks, and the OTA,
* integrated from 10 kHz to 100 GHz. The held charge is (cs + cf)(vb - vs) - cp vs per side,
* so the input sees the array voltage less cp / (cs + cf) of the summing-node voltage; the deck
* takes both voltages and their difference, and cp from the node's capacitance at 10 MHz less
* the array's. Amplify: the noise of the closed loop at the stage 1 outputs with stage 2
* tracking them, OTA, flip and DAC switches included, referred to the input by the stage gain
* of 2. meas.noise does the arithmetic. The source resistors are noiseless, and flicker noise
* below 10 kHz is left out because it acts as offset within a conversion.

.include $ROOT/spice/couvra_stage.sp
.include $ROOT/spice/couvra_flash.sp
.include $ROOT/benches/stage_hold.spi

* voltage across cf + cs and on the summing nodes, stage 1, differential
bsample sample 0 v=0.5*v(xmdac1.cfp)+0.25*v(xmdac1.cap)+0.25*v(xmdac1.cbp)-v(xmdac1.sump)-0.5*v(xmdac1.cfn)-0.25*v(xmdac1.can)-0.25*v(xmdac1.cbn)+v(xmdac1.sumn)
bsumming summing 0 v=v(xmdac1.sump)-v(xmdac1.sumn)

* capacitance probes: the summing nodes, driven apart, and a lone array unit
iprobep 0 xmdac1.sump dc 0 ac 0
iproben 0 xmdac1.sumn dc 0 ac 0 180
xunit unit 0 cap_cmim w=5.72u l=5.72u
iunit 0 unit dc 0 ac 0
.csparam array_units=8

* check that the kit's rppd is noisy, about 10 kohm
xrcheck rcheck 0 0 rppd w=1u l=38u
ccheck rcheck 0 1p

* the sampling networks float while they hold, so the operating point needs a shunt on
* every node, 1 Gohm, which leaves the loops alone from 1 kHz up and lets the operating point
* converge at ss_cold
* The transient only sets the held levels, so trapezoidal integration at the default reltol
* serves it. It gave the noise figures of gear at reltol 1e-4 to 0.02 uV at every corner in
* a little over half the time.
* Every operating point here fails plain Newton and gmin stepping and is found by source
* stepping, so the deck goes to source stepping after 100 iterations: 4 s instead of 50 s
* for each of the seven operating points at typ, with the same node voltages.
.option method=trap reltol=1e-3 rshunt=1e9 itl1=100 gminsteps=0

.control
set num_threads=1

* the input source only names the noise input, its gain is not used
alter @vinp[acmag] = 1

* levels at the end of sampling (CLK high) and of amplify (CLK low), after 6 cycles for the cmfb
tran 0.5n 149n
meas tran supply find v(vdd) at=149n > /dev/null
meas tran celsius find v(celsius) at=149n > /dev/null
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
set temperature = "$&celsius"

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

* capacitance at 10 MHz, where the switches' series resistance shifts it by under 0.01 %
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iunit[acmag] = 1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let node_f = imag(2 / (v(xmdac1.sump) - v(xmdac1.sumn))) / omega
let unit_f = imag(1 / v(unit)) / omega
set node = "$&node_f"
set unit = "$&unit_f"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iunit[acmag] = 0
setplot tran1

noise v(sample) vinp dec 20 10k 100g
set array = "$&onoise_total"
setplot tran1
noise v(summing) vinp dec 20 10k 100g
set summing = "$&onoise_total"
setplot tran1
noise v(sample, summing) vinp dec 20 10k 100g
set difference = "$&onoise_total"
setplot tran1

* amplify
alter vclk dc = 0
alter vtsp1 dc = spa
alter vtsn1 dc = sna
alter vtcm1 dc = cma
alter vtod1 dc = opa - ona
alter vtoc1 dc = (opa + ona) / 2
noise v(o1p, o1n) vinp dec 20 10k 100g
set amplify = "$&onoise_total"

echo "temperature_c $temperature" > noise_terms.txt
echo "units $&array_units" >> noise_terms.txt
echo "unit_f $unit" >> noise_terms.txt
echo "node_f $node" >> noise_terms.txt
echo "array_v $array" >> noise_terms.txt
echo "summing_v $summing" >> noise_terms.txt
echo "difference_v $difference" >> noise_terms.txt
echo "amplify_v $amplify" >> noise_terms.txt
echo "rppd_nv $rppd" >> noise_terms.txt
shell PYTHONPATH=$ROOT python3 -m meas.noise --file noise_terms.txt
.endc
.end
