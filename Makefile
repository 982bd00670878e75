CORNER ?= typ
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := trim untrimmed ramp brownout iq dips startup function
ROWS_AT := ramp startup

.PHONY: all sizing divider sim test pytest signoff layout model datasheet clean

all: sizing

sizing:
	$(PYTHON) -m sizing --check ip/*.sp

divider:
	$(PYTHON) ip/gen_divider.py

sim:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/por.toml $$bench --corner $(CORNER) || exit 1; \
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
