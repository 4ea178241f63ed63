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
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib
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

# the six leaf cells from the kit's PCells, sizes read from cells/*.spice; GDS in build/gds
layout:
	layout/draw.sh

# LU.b and the wide-metal spacings of the drawn cells, by our own script
rules: $(VENV)/ready layout
	$(PYTHON) layout/rules.py build/gds/enable.gds build/gds/bias.gds build/gds/trim.gds build/gds/preamp.gds \
		build/gds/hysteresis.gds build/gds/buffer.gds

# delay and hysteresis on the extracted cells and on the schematic at the three corners, both
# common-mode ends and the rows' supply and temperature ends, with each drawn cell's area and
# wiring capacitance, in doc/extract.txt.
# signoff sim exits with 1 when a row is missed, which is recorded; any other failure stops.
EXTRACT_AT := --at vcm=0.0,0.8
extract: $(VENV)/ready layout
	@{ echo "# Written by make extract: comparator bench on the extracted cells, then on the schematic."; \
	for netlist in extracted schematic; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic || true); \
		log=build/extract-$$netlist.log; \
		signoff sim $(MAIN) comparator --corner tt,ss_cold,ff_hot $$flag $(EXTRACT_AT) -j $(JOBS) --out build/extract/$$netlist \
			> $$log 2>&1 || [ $$? -eq 1 ]; \
		grep -E "^(comparator|row)" $$log | sed "s/^/$$netlist /"; \
	done; \
	for cell in enable bias trim preamp hysteresis buffer; do \
		status=0; \
		signoff run signoff/$$cell.toml --out build/extract/$$cell > build/extract-$$cell.log 2>&1 || status=$$?; \
		echo "$$cell: $$(tail -n 1 build/extract-$$cell.log) (exit status $$status)"; \
		python3 -c "import json, sys; print(sys.argv[2] + ': area', json.load(open(sys.argv[1]))['figures'][sys.argv[2] + '.area_um2'], 'um2')" \
			build/extract/$$cell/report.json $$cell; \
	done; \
	signoff extract $(MAIN) enable bias trim preamp hysteresis buffer --to build/extract/netlists > /dev/null; \
	$(PYTHON) -m ninecornercomp.wiring --nets decp,decn,pgate,tail,foldp,foldn \
		build/extract/netlists/enable.spice build/extract/netlists/bias.spice build/extract/netlists/trim.spice \
		build/extract/netlists/preamp.spice build/extract/netlists/hysteresis.spice build/extract/netlists/buffer.spice; \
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

# delay, hysteresis and current-source margins with the triode-referenced bias and with plain
# diode cascode gates (compare/), schematic, at the CI corner points and tt's own point, in
# doc/compare.csv and doc/compare.png. signoff sim's exit status is logged and not fatal,
# because a failed run must still appear in the table, as failed. tt's own point is given
# with --at, because --corner tt alone runs the comparator at the delay row's own points.
.PHONY: compare
COMPARE_AT := --corner tt,ss_cold,ff_hot --at vdd=2.2,3.6 --at temp=-40,125 --at vcm=0.0,0.8
compare: $(VENV)/ready
	rm -rf build/compare
	for design in triode diode; do \
		config=$$([ $$design = triode ] && echo $(MAIN) || echo compare/ninecornercomp_diode.toml); \
		mkdir -p build/compare/$$design; \
		for bench in margins comparator; do \
			for points in ends typical; do \
				at=$$([ $$points = ends ] && echo "$(COMPARE_AT)" || echo "$(TYPICAL)"); \
				out=build/compare/$$design/$$bench-$$points; \
				status=0; \
				signoff sim $$config $$bench $$at --schematic -j 2 --out $$out > $$out.log 2>&1 || status=$$?; \
				echo "$$design $$bench $$points: signoff sim exit status $$status"; \
			done; \
		done; \
	done
	$(PYTHON) -m ninecornercomp.compare build/compare --csv doc/compare.csv --plot doc/compare.png

# every bench at the five process corners, the range ends and one point inside, the crossings
# and the common-mode guard band, schematic, recorded in doc/corners.rst and doc/corners.txt
JOBS ?= 6
corners: $(VENV)/ready
	$(PYTHON) corners/run.py -j $(JOBS)

# fixed-seed mismatch runs of the trip bench, 300 samples at both common-mode and temperature
# ends of each corner, recorded in doc/mc.txt, and every sample's figures in doc/mc_samples.csv;
# a missed row or a failed run is recorded, not hidden
mc: $(VENV)/ready
	$(PYTHON) corners/mc.py --samples 300 -j $(JOBS)
	$(PYTHON) corners/mc_samples.py build/mc

# the offset left after one trim at 27 C and 3.3 V, at the temperature and supply ends, over 300
# fixed-seed mismatch samples at tt, schematic, recorded in doc/residual.txt, every sample in
# doc/residual.csv and the plot doc/datasheet_residual.png; signoff sim exits with 1 on a missed
# row, which is recorded
.PHONY: residual
RESIDUAL_RUN := signoff sim $(MAIN) residual --corner tt --samples 300 --schematic
residual: $(VENV)/ready
	rm -rf build/residual
	$(RESIDUAL_RUN) -j $(JOBS) --out build/residual > build/residual.log 2>&1 || [ $$? -eq 1 ]
	$(PYTHON) -m ninecornercomp.residual_record build/residual/spec/residual --command "$(RESIDUAL_RUN)" \
		--text doc/residual.txt --csv doc/residual.csv --plot doc/datasheet_residual.png

# 10 mV delay against offset sigma for each sizing of design/speed.toml, schematic, in doc/speed.rst, .csv and .png
.PHONY: speed
speed: $(VENV)/ready
	$(PYTHON) corners/speed.py -j $(JOBS)

# doc/datasheet.md and its plots doc/datasheet_*.png, from the last signoff run's spec/ folder, two
# short comparator runs on the extracted bias and preamp (tt at 3.3 V, 27 C for the transfer curve,
# ss_cold at 2.2 V, 125 C, 0 V for the 10 mV step) and the records of make corners, extract, mc,
# model and compare in doc/. Without a values.csv the whole signoff run comes first, about half an
# hour. signoff sim exits with 1 on a missed row, which the datasheet prints; any other failure stops.
.PHONY: datasheet
SIGNOFF_SPEC := build/signoff/ninecornercomp/spec
datasheet: $(VENV)/ready layout
	[ -f $(SIGNOFF_SPEC)/values.csv ] || signoff run $(MAIN)
	mkdir -p build/datasheet
	signoff sim $(MAIN) comparator $(TYPICAL) --out build/datasheet/typical \
		> build/datasheet/typical.log 2>&1 || [ $$? -eq 1 ]
	signoff sim $(MAIN) comparator --corner ss_cold --at vdd=2.2 --at temp=125 --at vcm=0.0 \
		--out build/datasheet/slowest > build/datasheet/slowest.log 2>&1 || [ $$? -eq 1 ]
	$(PYTHON) -m ninecornercomp.datasheet

# the model against the transistors at each corner's own point, on the extracted cells where drawn,
# in doc/model.rst, doc/model.csv and doc/model_delay.csv. The model bench runs the noise bench's
# deck itself. Its residual offset after trim is held against the residual bench's samples in
# build/residual or in the last signoff run, and the report says when neither has them.
# signoff sim exits with 1 when the model_delay row is missed, which is recorded; any other failure stops.
.PHONY: model
model: $(VENV)/ready layout
	rm -rf build/model
	mkdir -p build/model
	signoff sim $(MAIN) model --corner tt,ss_cold,ff_hot -j 3 --out build/model/fit \
		> build/model/fit.log 2>&1 || [ $$? -eq 1 ]
	grep -E "^(model|row)" build/model/fit.log
	$(PYTHON) -m ninecornercomp.model_report build/model --residual build/residual \
		--residual build/signoff/ninecornercomp

sizing: $(VENV)/ready
	$(PYTHON) -m ninecornercomp.sizing design/sizing.toml

# CI's wall and CPU time from build/ci_time.txt (written by .ci/run), signoff's time for each check
# and each bench's simulation time, as one markdown table. It exits with 1 over 9,000 CPU seconds.
.PHONY: citime
citime:
	python3 -m ninecornercomp.citime --build build --time build/ci_time.txt

clean:
	rm -rf build
