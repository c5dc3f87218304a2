SIGNOFF ?= signoff
CONFIG := signoff/couvra.toml
PYTHON ?= python3

.PHONY: all deps rtl adc adc50 test pytest signoff clean

all: rtl

# python packages that meas/ and tests/ import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/couvra_correction.vvp

build/rtl/couvra_correction.vvp: rtl/couvra_correction.sv rtl/couvra_correction_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s couvra_correction_cosim $^

adc: deps rtl
	$(SIGNOFF) sim $(CONFIG) adc --corner typ
	$(PYTHON) -m meas.plot build/signoff/couvra.sim.adc/spec/adc/typ build/adc_spectrum.png

adc50: rtl
	$(SIGNOFF) sim $(CONFIG) adc50 --corner typ

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
