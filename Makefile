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

$(EXTRACTED): build/gds/couvra_mdac.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/couvra_mdac.toml couvra_mdac
	python3 -m tools.merge_fingers build/extracted/couvra_mdac.spice $@

layout-png: build/gds/couvra_mdac.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/couvra_mdac_layout.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# both configurations at once, each with its own log: the converter's run ends on one long
# whole-converter bench, which leaves most cores free for the drawn mdac's checks
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: deps rtl layout extracted
	mkdir -p build
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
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

clean:
	rm -rf build
