# ninecornercomp make targets
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/ninecornercomp.toml

.PHONY: typ test unit signoff margins sizing clean

# whole comparator at typical, 5, 10 and 50 mV overdrive
typ:
	signoff sim $(MAIN) comparator --corner tt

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
	$(PYTHON) -m ninecornercomp.margins $(MAIN) doc/margins.txt

sizing:
	$(PYTHON) -m ninecornercomp.sizing design/sizing.toml

clean:
	rm -rf build
