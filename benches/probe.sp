couvra whole converter, 10-cycle probe
.param fclk=40e6 samples=4 cycles=1 settle=6
.include $ROOT/spice/couvra_adc.sp
.include $ROOT/benches/adc_body.spi
.include $ROOT/benches/adc_control.spi
.end
