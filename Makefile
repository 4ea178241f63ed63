# ninecornercomp make targets
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/ninecornercomp.toml

.PHONY: typ test unit signoff margins sizing clean

TYPICAL := --corner tt --at vdd=3.3 --at temp=27 --at vcm=0.4

# whole comparator at typical, 5, 10 and 50 mV overdrive
typ:
	signoff sim $(MAIN) comparator $(TYPICAL) --out build/typ
	@cat build/typ/spec/comparator/*/post.log

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# V_DS - V_Dsat of every current source, schematic only, recorded in doc/margins.txt
margins:
	@{ echo "# Written by make margins: V_DS - V_Dsat in mV from the margins bench, schematic."; \
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(MAIN) margins --corner $$corner --schematic --out build/margins \
			--at vdd=2.2,3.6 --at temp=-40,125 --at vcm=0.0,0.8 | grep "^margins"; \
	done; } > doc/margins.txt
	@cat doc/margins.txt

sizing:
	$(PYTHON) -m ninecornercomp.sizing design/sizing.toml

clean:
	rm -rf build
