* reference copy of the bias generator, compared with xadc.xbias at the operating point
* Use: op, then let bias_ratio = v(xadc.xbias.vr)/v(xbias_ref.vr), echo bias_ratio = $&bias_ratio,
* and run the transient only if abs(bias_ratio - 1) lt 0.05. Both copies use the same resistor, so the
* ratio of their resistor voltages is the ratio of their core currents.

* own supply, so the reference stays out of the converter's power
vbias_ref bias_ref_vdd 0 {vdd}
xbias_ref bias_ref_vdd 0 bias_ref1 bias_ref2 bias_ref3 bias_ref4 bias_ref5 bias_ref6 couvra_bias

* wanted state, start-up leg held off
vbias_ref_hold xbias_ref.st 0 0
.nodeset v(xbias_ref.vn)=0.4

* stage loads
xbias_ref_load1 bias_ref1 bias_ref1 0 0 sg13_lv_nmos w=4u l=1u
xbias_ref_load2 bias_ref2 bias_ref2 0 0 sg13_lv_nmos w=4u l=1u
xbias_ref_load3 bias_ref3 bias_ref3 0 0 sg13_lv_nmos w=4u l=1u
xbias_ref_load4 bias_ref4 bias_ref4 0 0 sg13_lv_nmos w=4u l=1u
xbias_ref_load5 bias_ref5 bias_ref5 0 0 sg13_lv_nmos w=4u l=1u
xbias_ref_load6 bias_ref6 bias_ref6 0 0 sg13_lv_nmos w=4u l=1u
