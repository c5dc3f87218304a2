couvra whole converter at 40 MS/s
.param fclk=40e6 samples=64 cycles=7 settle=10
.include $ROOT/spice/couvra_adc.sp
.include $ROOT/benches/adc_body.spi
.include $ROOT/benches/adc_control.spi
.end
