SIGNOFF ?= signoff
CONFIG := signoff/couvra.toml
BASE_PYTHON ?= python3

# the python packages go into a venv of the project's own, because debian's python refuses
# pip installs outside one (pep 668); the venv comes first on the path, so that the benches'
# post scripts run in it too, and it sees the system's packages
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps rtl adc adc50 test pytest signoff clean

all: rtl

# python packages that meas/ and tests/ import
deps: $(VENV)/installed

# a python without ensurepip makes the venv without pip and lends it the system's pip
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV) || { rm -rf $(VENV) && $(BASE_PYTHON) -m venv --system-site-packages --without-pip $(VENV); }
	$(PYTHON) -m pip --version > /dev/null || { echo "$(BASE_PYTHON) has neither ensurepip nor pip: install python3-venv"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c "import importlib; [importlib.import_module(name) for line in open('requirements.txt') for name in line.split('#')[0].split()[:1]]"
	touch $@

rtl: build/rtl/couvra_correction.vvp

build/rtl/couvra_correction.vvp: rtl/couvra_correction.sv rtl/couvra_correction_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s couvra_correction_cosim $^

adc: deps rtl extracted
	$(SIGNOFF) sim $(CONFIG) adc --corner typ
	$(PYTHON) -m meas.plot build/signoff/couvra.sim.adc/spec/adc/typ build/adc_spectrum.png

adc50: deps rtl extracted
	$(SIGNOFF) sim $(CONFIG) adc50 --corner typ

# the drawn first-stage mdac and its picture, from the klayout.db scripts in layout/
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/gds/couvra_mdac.gds

build/gds/couvra_mdac.gds: layout/couvra_mdac.py spice/couvra_mdac.sp spice/couvra_ota.sp
	$(LAYOUT_PYTHON) layout/couvra_mdac.py $@

# what the converter's benches simulate: Magic's extraction, with the fingers that it writes as
# separate devices merged back into one device each
EXTRACTED := build/extracted/couvra_mdac_merged.spice

.PHONY: extracted

extracted: $(EXTRACTED)

# both configurations sign off on the merged netlist (their `extracted` key), so Magic's own
# extraction comes from a copy of the drawn MDAC's configuration without that key
$(EXTRACTED): build/gds/couvra_mdac.gds tools/merge_fingers.py
	mkdir -p build
	grep -v '^extracted = ' signoff/couvra_mdac.toml > build/couvra_mdac_extract.toml
	$(SIGNOFF) extract build/couvra_mdac_extract.toml couvra_mdac
	python3 -m tools.merge_fingers build/extracted/couvra_mdac.spice $@

layout-png: build/gds/couvra_mdac.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/couvra_mdac_layout.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# both configurations at once, each with its own log. signoff starts its runs in the order of
# the rows, which puts the 50 MS/s whole-converter run, the stretch row, last; with one run a
# core it would start only when every short bench had ended. SIGNOFF_JOBS runs let the seven
# whole-converter runs share the 8 cores from the start, one ngspice thread each, so the
# converter's configuration ends when its CPU work does (README, Run time).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= 24

signoff: deps rtl layout extracted
	mkdir -p build
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  jobs=""; [ "$$config" = "$(CONFIG)" ] && jobs="-j $(SIGNOFF_JOBS)"; \
	  $(SIGNOFF) run $$jobs $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; cat $$log; \
	  tail -n 1 $$log | grep -qE '^SIGNOFF (PASS|OPEN)' || { echo "$$config did not end SIGNOFF PASS or SIGNOFF OPEN"; status=1; }; \
	done; \
	exit $$status

test: pytest signoff

# short benches at the crossing corners, outside CI; writes doc/crossings.md
.PHONY: crossings
crossings: deps layout extracted
	$(PYTHON) -m tools.crossings

# every row of signoff/couvra.toml on the schematic, outside CI, for the README's schematic
# column: the same configuration without the drawn MDAC's [[cell]] entry, so that every bench
# simulates spice/couvra_mdac.sp; its verdict is not a sign-off of the design
.PHONY: schematic-results
schematic-results: deps rtl
	mkdir -p build
	$(PYTHON) -c "import re,sys; t=open('$(CONFIG)').read(); t2=re.sub(r'\n\[\[cell\]\]\nname = \"couvra_mdac\"\n(?:[a-z]+ = [^\n]*\n)+', '\n', t); sys.exit('no [[cell]] entry of couvra_mdac') if t2 == t else open('build/couvra_schematic.toml', 'w').write('name = \"couvra\"\n' + t2)"
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) build/couvra_schematic.toml --only spec --out build/signoff/couvra_schematic > build/couvra_schematic.log 2>&1; tail -n 1 build/couvra_schematic.log

clean:
	rm -rf build

# doc/datasheet.md's tables and figures, from a run of signoff/couvra.toml (DATASHEET_RUN), the
# schematic run of make schematic-results where it exists, and the power split, which runs its
# own deck at typ through signoff sim whenever the deck or a netlist has changed
DATASHEET_RUN ?= build/signoff/couvra
POWER_RECORD := build/datasheet/power_split.json

.PHONY: datasheet

datasheet: deps $(POWER_RECORD)
	$(PYTHON) -m tools.datasheet write --run $(DATASHEET_RUN)

$(POWER_RECORD): benches/power_split.sp benches/bias_check.spi $(wildcard spice/*.sp) $(EXTRACTED) | deps
	$(PYTHON) -m tools.datasheet power

# the real-number model and the correction RTL around it, with ideal parameters; the model bench
# compiles them again with each corner's parameter file, and simulates the drawn MDAC's extraction
.PHONY: model

model: deps rtl layout extracted build/model/couvra_model_tb.vvp

build/model/couvra_model_tb.vvp: model/couvra_pipeline.sv model/couvra_model_tb.sv rtl/couvra_correction.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s couvra_model_tb -o $@ $^

# the correction logic through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow

flow:
	flow/run.sh build/flow

# the comparator's decision time at 1 mV overdrive (benches/comparator_time.sp), outside CI, at
# the five locked corners: a copy of signoff/couvra.toml with one more bench entry; its figures
# have no row and are not judged
.PHONY: comparator-time

comparator-time: deps
	mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "comparator_time"\ndeck = "benches/comparator_time.sp"\nminutes = 5\n'; } > build/couvra_comparator_time.toml
	for corner in typ ss_hot ss_cold ff_cold ff_hot; do $(SIGNOFF) sim build/couvra_comparator_time.toml comparator_time --corner $$corner || exit 1; done
