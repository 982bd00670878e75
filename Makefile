CORNER ?= typ
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := trim untrimmed ramp brownout iq dips startup function slowramp strobe iw_osc model
CELLS := iw_vref iw_comparator
CROSSINGS := ss_hot ff_cold ff_hot_low ss_cold_high ss_fastpass ff_slowpass
DIE ?= 100
JOBS ?= 6
PROCESS := tt_typ tt_wcs tt_bcs ss_typ ss_wcs ss_bcs ff_typ ff_wcs ff_bcs

.PHONY: all deps sizing divider strobe logic flow sim test pytest signoff layout mismatch crossings process statistics reference-statistics model datasheet clean

all: sizing

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sizing: deps
	$(PYTHON) -m sizing --check ip/*.sp

divider:
	$(PYTHON) ip/gen_divider.py

# ip/iw_strobe.sp from the stock flow's synthesis of rtl/iw_strobe.sv
strobe:
	$(PYTHON) flow/strobe_spice.py ip/iw_strobe.sp

logic:
	$(PYTHON) benches/logic.py

flow:
	sh flow/run.sh

sim: deps
	@for bench in $(BENCHES); do \
	  signoff sim signoff/por.toml $$bench --corner $(CORNER) --out build/sim/$$bench || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  echo "## $$bench, $(CORNER)"; grep -v '^| Row' build/sim/$$bench/spec/table.md | grep -v 'not measured' || true; \
	done

pytest: sizing
	$(PYTHON) -m pytest -q tests

layout: deps
	@mkdir -p build/gds
	@for cell in $(CELLS); do \
	  $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

mismatch: layout
	signoff sim signoff/por.toml untrimmed --corner typ --samples 200 --seed 7 --out build/mismatch

# one corner a worker; a missed row ends signoff sim with exit 1, so every run is kept and
# a run that left no figures at all fails the target
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  ( for bench in startup trim brownout ramp iq iw_osc; do \
	      signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 \
	        --out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.log 2>&1; \
	    done ) & \
	done; wait
	@for run in build/crossings/*_*/; do \
	  test -f $$run/spec/values.csv || { echo "no result: $$run"; exit 1; }; \
	  grep -v '^row,' $$run/spec/values.csv; \
	done

# the trim bench at the nine combinations of MOS corner and passives, 27 C: the codes picked
process: layout
	@mkdir -p build/process
	@for corner in $(PROCESS); do \
	  signoff sim benches/process.toml trim --corner $$corner -j 1 \
	    --out build/process/$$corner > build/process/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(PROCESS); do \
	  test -f build/process/$$corner/spec/values.csv || { echo "no result: $$corner"; exit 1; }; \
	  grep -v '^row,' build/process/$$corner/spec/values.csv; \
	done

# the reference alone on 60 whole die of the kit's process statistics with mismatch (1.2 V,
# 27 C, schematic, so the sink's current is probed): the drop's sigma, dead die, die out of reach
reference-statistics: deps
	@mkdir -p build
	signoff sim benches/vref_die.toml reference --samples 60 --seed 1 -j 3 --schematic \
	  --out build/reference > build/reference.log 2>&1 || { tail -20 build/reference.log; exit 1; }
	$(PYTHON) benches/vref_die.py --summary build/reference/spec

# DIE whole die from the kit's process statistics with mismatch, seeds 10001 on, one die a
# worker, each trimmed at 27 C and kept at 0 and 70 C; the summary fails on a die with no result
statistics: layout
	@mkdir -p build
	signoff sim benches/statistics.toml statistics --samples $(DIE) --seed 1 -j $(JOBS) \
	  --out build/statistics > build/statistics.log 2>&1 || echo "signoff sim exit $$?, see build/statistics.log"
	$(PYTHON) benches/statistical.py --summary build/statistics --expect $(DIE)

# every configuration runs, so one failure does not hide another's verdict
signoff: layout
	@failed=""; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: pytest signoff

# model fit over MOS corner x rhigh x cap_cmim, mismatch at ss, tt and ff, and the 2,000-sample
# yield estimate: build/model/yield.md. Its process spread comes from make statistics' fit;
# STATISTICS= (empty) falls back to the kit's corners at 3 sigma
STATISTICS ?= build/statistics/fit.json
model: deps layout
	$(PYTHON) -m model fit-and-yield --config model/benches.toml --jobs 2 $(if $(STATISTICS),--statistics $(STATISTICS))

# the sign-off and the model run first, so that every figure comes from this tree
datasheet: signoff statistics model
	$(PYTHON) doc/gen_datasheet.py

clean:
	rm -rf build
