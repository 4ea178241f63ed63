# ninecornercomp make targets
# The Python packages live in a venv in build/, which sees the system's packages too;
# its bin/ comes first on PATH, so the benches' post scripts run with it as well.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/ninecornercomp.toml

.PHONY: typ test unit signoff layout rules extract margins corners mc sizing clean

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest
	touch $@

TYPICAL := --corner tt --at vdd=3.3 --at temp=27 --at vcm=0.4

# whole comparator at typical, 5, 10 and 50 mV overdrive
typ: $(VENV)/ready layout
	signoff sim $(MAIN) comparator $(TYPICAL) --out build/typ
	@cat build/typ/spec/comparator/*/post.log

test: unit rules signoff

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# bias and preamp from the kit's PCells, sizes read from cells/*.spice; GDS in build/gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# LU.b and the wide-metal spacings of the drawn cells, by our own script
rules: $(VENV)/ready layout
	$(PYTHON) layout/rules.py build/gds/bias.gds build/gds/preamp.gds

# delay and hysteresis on the extracted core and on the schematic at the three corners, both
# common-mode ends and the rows' supply and temperature ends, with each drawn cell's area and
# wiring capacitance, in doc/extract.txt.
# signoff sim exits with 1 when a row is missed, which is recorded; any other failure stops.
EXTRACT_AT := --at vcm=0.0,0.8
extract: $(VENV)/ready layout
	@{ echo "# Written by make extract: comparator bench on the extracted bias and preamp, then on the schematic."; \
	for netlist in extracted schematic; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic || true); \
		log=build/extract-$$netlist.log; \
		signoff sim $(MAIN) comparator --corner tt,ss_cold,ff_hot $$flag $(EXTRACT_AT) --out build/extract/$$netlist \
			> $$log 2>&1 || [ $$? -eq 1 ]; \
		grep -E "^(comparator|row)" $$log | sed "s/^/$$netlist /"; \
	done; \
	for cell in bias preamp; do \
		status=0; \
		signoff run signoff/$$cell.toml --out build/extract/$$cell > build/extract-$$cell.log 2>&1 || status=$$?; \
		echo "$$cell: $$(tail -n 1 build/extract-$$cell.log) (exit status $$status)"; \
		python3 -c "import json, sys; print(sys.argv[2] + ': area', json.load(open(sys.argv[1]))['figures'][sys.argv[2] + '.area_um2'], 'um2')" \
			build/extract/$$cell/report.json $$cell; \
	done; \
	signoff extract $(MAIN) bias preamp --to build/extract/netlists > /dev/null; \
	$(PYTHON) -m ninecornercomp.wiring build/extract/netlists/bias.spice build/extract/netlists/preamp.spice; \
	} > doc/extract.txt
	@cat doc/extract.txt

# V_DS - V_Dsat of every device at balance and full steer, schematic only, recorded in
# doc/margins.txt (a line a point) and doc/margins_summary.txt (least and largest a device)
margins: $(VENV)/ready
	rm -rf build/margins
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(MAIN) margins --corner $$corner --schematic --out build/margins/$$corner \
			--at vdd=2.2,3.6 --at temp=-40,125 --at vcm=0.0,0.8 > /dev/null; \
	done
	$(PYTHON) -m ninecornercomp.margins build/margins/*/spec/margins --raw doc/margins.txt \
		| tee doc/margins_summary.txt

# every bench at the five process corners, the range ends and one point inside, the crossings
# and the common-mode guard band, schematic, recorded in doc/corners.rst and doc/corners.txt
JOBS ?= 6
corners: $(VENV)/ready
	$(PYTHON) corners/run.py -j $(JOBS)

# fixed-seed mismatch runs of the trip bench, 300 samples at both common-mode and temperature
# ends of each corner, recorded in doc/mc.txt; a missed row or a failed run is recorded, not hidden
mc: $(VENV)/ready
	$(PYTHON) corners/mc.py --samples 300 -j $(JOBS)

sizing: $(VENV)/ready
	$(PYTHON) -m ninecornercomp.sizing design/sizing.toml

clean:
	rm -rf build
