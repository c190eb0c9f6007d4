PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/telmar_limit.toml
CORNER ?= tt
VIN ?= 5
JOBS ?= 6


.PHONY: setup eye test pytest bench-tests signoff wiring ties pattern corners mismatch corners-table layout picture extract model model-records plots results clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the whole amplifier's PRBS7 eye, figures and picture in build/eye
eye: setup extract
	mkdir -p build/eye
	EYE_PLOT_DIR=$(CURDIR)/build/eye signoff sim $(CONFIG) eye --corner $(CORNER) --at vin_mvpp=$(VIN) --samples 0 \
		| tee build/eye/figures.txt

test: pytest wiring ties signoff

pytest: setup extract model
	$(PYTHON) -m pytest -q -m "not eyes" tests

# the eye bench's own tests (an input offset seen by the filter search), four whole-amplifier
# eyes that repeat what the sign-off runs, outside CI
bench-tests: setup extract model
	$(PYTHON) -m pytest -q -m eyes tests

signoff: extract model
	mkdir -p build/signoff
	git describe --always --dirty > build/signoff/commit 2>/dev/null || echo "outside git" > build/signoff/commit
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

# crossings of process, supply, temperature and passives, with the extracted core, outside CI,
# and the onset at every crossing of supply and temperature
# the tails bench names schematic devices, and an operating point needs no parasitics.
# a missed row is recorded in the table rather than stopping the run
corners: setup extract
	mkdir -p build/corners
	-signoff sim corners/locked.toml tails --schematic -j $(JOBS) --out build/corners/locked > build/corners/locked.txt 2>&1
	-signoff sim corners/crossed.toml tails --schematic -j $(JOBS) --out build/corners/tails > build/corners/tails.txt 2>&1
	-signoff sim corners/crossed.toml bias startup ac loop -j $(JOBS) --out build/corners/blocks > build/corners/blocks.txt 2>&1
	-signoff sim corners/crossed.toml eye -j $(JOBS) --out build/corners/eye > build/corners/eye.txt 2>&1
	-signoff sim corners/onset.toml onset -j $(JOBS) --out build/corners/onset > build/corners/onset.txt 2>&1
	$(MAKE) corners-table

# fixed-seed mismatch samples of the 5 mVpp eye at the slow corners, outside CI: 48 at
# ss_cold, whose swing is closest to its limit, and twelve at ss_hot
mismatch: setup extract
	mkdir -p build/mismatch
	-signoff sim $(CONFIG) eye --corner ss_cold --at vin_mvpp=5 --at rate_gbps=1.25 \
		--samples 48 -j $(JOBS) --out build/mismatch/eye > build/mismatch/eye.txt 2>&1
	-signoff sim $(CONFIG) eye --corner ss_hot --at vin_mvpp=5 --at rate_gbps=1.25 \
		--samples 12 -j $(JOBS) --out build/mismatch/hot > build/mismatch/hot.txt 2>&1
	$(MAKE) corners-table

corners-table:
	$(PYTHON) corners/table.py build/corners/locked.txt build/corners/tails.txt build/corners/blocks.txt build/corners/eye.txt \
		build/corners/onset.txt \
		$(wildcard build/mismatch/eye build/mismatch/hot)

pattern:
	$(PYTHON) benches/onset_pattern.py

# la_core's GDS in build/layout, and its picture in doc
layout:
	$(KLAYOUT) -r layout/la_core.py

picture: layout
	$(KLAYOUT) -r layout/plot.py

# la_core's cuts and straps against the kit's current-density rule and its resistors, with the
# branch currents of the closed-loop operating point at ff_cold
wiring: layout
	mkdir -p build/wiring
	signoff sim layout/currents.toml currents --corner ff_cold --schematic --out build/wiring/run > build/wiring/currents.txt
	$(PYTHON) layout/wiring.py build/layout/la_core.gds build/wiring/currents.txt circuits/la_core.spice -v

# every part of la_core's N+ active within 20 um of a substrate tie (LU.b)
ties: layout
	$(PYTHON) layout/ties.py build/layout/la_core.gds

# the netlist that every deck simulates: Magic's extraction with each device's fingers merged
extract: layout
	signoff extract -D merged= signoff/la_core.toml la_core
	$(PYTHON) layout/merge_fingers.py build/extracted/la_core.spice build/extracted/la_core_merged.spice

# the verilog-a model, compiled for ngspice
model: build/model/telmar_limit.osdi

build/model/telmar_limit.osdi: model/telmar_limit.va
	mkdir -p build/model
	openvaf $< -o $@

# the model's records too long for CI, at every corner
model-records: setup extract model
	mkdir -p build/records
	-RECORD_DIR=$(CURDIR)/build/records/waves signoff sim model/records.toml model_duty model_recovery model_eyes \
		-j $(JOBS) --out build/records/run > build/records/records.txt 2>&1
	$(PYTHON) model/table.py build/records/records.txt

# the datasheet's plots, results table and loss-of-signal levels, from the last `make signoff`
# and `make model-records`
plots:
	$(PYTHON) doc/plots.py build/signoff/telmar_limit build/records/records.txt

results:
	$(PYTHON) doc/results.py build/signoff
	$(PYTHON) doc/los_levels.py build/signoff

clean:
	rm -rf build
