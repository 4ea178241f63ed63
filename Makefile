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

.PHONY: typ test unit signoff margins mc sizing clean

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest
	touch $@

TYPICAL := --corner tt --at vdd=3.3 --at temp=27 --at vcm=0.4

# whole comparator at typical, 5, 10 and 50 mV overdrive
typ: $(VENV)/ready
	signoff sim $(MAIN) comparator $(TYPICAL) --out build/typ
	@cat build/typ/spec/comparator/*/post.log

test: unit signoff

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# V_DS - V_Dsat of every current source, schematic only, recorded in doc/margins.txt
margins: $(VENV)/ready
	@{ echo "# Written by make margins: V_DS - V_Dsat in mV from the margins bench, schematic."; \
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(MAIN) margins --corner $$corner --schematic --out build/margins \
			--at vdd=2.2,3.6 --at temp=-40,125 --at vcm=0.0,0.8 | grep "^margins"; \
	done; } > doc/margins.txt
	@cat doc/margins.txt

# fixed-seed mismatch run of the trip bench, 300 samples at each corner, recorded in doc/mc.txt
# with each corner's exit status: a missed row or a failed run is recorded, not hidden.
mc: $(VENV)/ready
	@{ echo "# Written by make mc: trip bench, 300 fixed-seed mismatch samples a corner, schematic."; \
	for corner in tt ss_cold ff_hot; do \
		status=0; \
		signoff sim $(MAIN) trip --corner $$corner --samples 300 --out build/mc/$$corner > build/mc-$$corner.log 2>&1 || status=$$?; \
		grep -E "^trip|^row" build/mc-$$corner.log || true; \
		echo "exit status of signoff sim at $$corner: $$status"; \
	done; } > doc/mc.txt
	@cat doc/mc.txt

sizing: $(VENV)/ready
	$(PYTHON) -m ninecornercomp.sizing design/sizing.toml

clean:
	rm -rf build
