PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/telmar_limit.toml
CORNER ?= tt
VIN ?= 5

.PHONY: setup eye test pytest signoff pattern layout picture clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the whole amplifier's PRBS7 eye, figures and picture in build/eye
eye: setup
	mkdir -p build/eye
	EYE_PLOT_DIR=$(CURDIR)/build/eye signoff sim $(CONFIG) eye --corner $(CORNER) --at vin_mvpp=$(VIN) --samples 0 \
		| tee build/eye/figures.txt

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pattern:
	$(PYTHON) benches/onset_pattern.py

# la_core's GDS in build/layout, and its picture in doc
layout:
	$(KLAYOUT) -r layout/la_core.py

picture: layout
	$(KLAYOUT) -r layout/plot.py

clean:
	rm -rf build
