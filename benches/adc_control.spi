.include $ROOT/benches/bias_check.spi

.control
set num_threads=1
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 i(vvdd) i(vrefp) i(vrefn) xadc.xbias.vr xbias_ref.vr

* one analysis only, because a second one restarts the RTL co-simulation without its ports
tran 20p $&tstop 0 $&tmax

* bias state at the operating point (the first point) against the forced reference
let bias_ratio = v(xadc.xbias.vr)[0]/v(xbias_ref.vr)[0]
echo "bias_ratio = $&bias_ratio"

if abs(bias_ratio - 1) lt 0.05
  let code = dout0 + 2*dout1 + 4*dout2 + 8*dout3 + 16*dout4 + 32*dout5 + 64*dout6 + 128*dout7
  wrdata dout.txt code
  wrdata supply.txt i(vvdd) i(vrefp) i(vrefn)
else
  echo "bias generator is off its reference at the operating point, so no record is written"
end
.endc
