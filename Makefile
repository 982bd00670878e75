CORNER ?= typ
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := trim untrimmed ramp brownout iq dips startup function

.PHONY: all deps sizing divider sim test pytest signoff layout model datasheet clean

all: sizing

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sizing: deps
	$(PYTHON) -m sizing --check ip/*.sp

divider:
	$(PYTHON) ip/gen_divider.py

sim: deps
	@for bench in $(BENCHES); do \
	  signoff sim signoff/por.toml $$bench --corner $(CORNER) --out build/sim/$$bench || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  echo "## $$bench, $(CORNER)"; grep -v '^| Row' build/sim/$$bench/spec/table.md | grep -v 'not measured' || true; \
	done

pytest: sizing
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
