SIGNOFF ?= signoff
CONFIG := signoff/couvra.toml
PYTHON ?= python3

.PHONY: all rtl adc adc50 test pytest signoff clean

all: rtl

rtl: build/rtl/couvra_correction.vvp

build/rtl/couvra_correction.vvp: rtl/couvra_correction.sv rtl/couvra_correction_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s couvra_correction_cosim $^

adc: rtl
	$(SIGNOFF) sim $(CONFIG) adc --corner typ
	$(PYTHON) -m meas.plot build/signoff/couvra.sim.adc/spec/adc/typ build/adc_spectrum.png

adc50: rtl
	$(SIGNOFF) sim $(CONFIG) adc50 --corner typ

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
