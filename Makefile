# cadfrac: benches, tests and sign-off
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages live in a venv under build/, made on first use; signoff's own benches find it on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff loop loop-split loop-behavioural vco dtc dtc_codes pfd cp mmd tables plots venv logic dtc-gds

check: test signoff

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration whole and side by side, each with its log and wall time; the verdict is signoff's
# last line. signoff starts SIGNOFF_JOBS runs at once, in the order of the specification's rows, and
# times each run from its start. The command benches' ngspice runs also take turns on RUN_SLOTS slots
# (cadfrac/slots.py), the loop's and the power bench's first, so that the machine's memory holds them.
# signoff runs at niceness LEAD_NICE, which the loop and power benches take back, so that their chain,
# CI's longest, keeps a core for each of its runs. A block deck that two benches, or a planted fault's
# copy, run alike runs once: its result is kept in build/cache by the content of what it simulates
# (cadfrac/deck_cache.py), and the cache starts empty at every sign-off.
SIGNOFF_JOBS ?= 12
RUN_SLOTS ?= 12
LEAD_NICE ?= 5

signoff: $(VENV)/ready build/gds/dtc.gds
	@mkdir -p build/logs build/slots; rm -f build/logs/*.status build/slots/want-*; rm -rf build/cache; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); \
	    CADFRAC_SLOTS=$(CURDIR)/build/slots CADFRAC_SLOT_COUNT=$(RUN_SLOTS) CADFRAC_LEAD_NICE=$(LEAD_NICE) \
	    CADFRAC_CACHE=$(CURDIR)/build/cache \
	    nice -n $(LEAD_NICE) signoff run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# The drawn DTC, then its own configuration (DRC, LVS, extraction and its row).
build/gds/dtc.gds: layout/dtc.py $(VENV)/ready
	$(PYTHON) layout/dtc.py --out $@

dtc-gds: build/gds/dtc.gds
	signoff run signoff/cadfrac_dtc.toml

vco dtc dtc_codes pfd cp mmd: $(VENV)/ready build/gds/dtc.gds
	signoff sim signoff/cadfrac.toml $@ --corner $(CORNER)

# The whole PLL on transistors from calibrated codes through a 1 ns step; it runs for about 45 minutes, so it
# stays out of signoff/ and CI.
loop: $(VENV)/ready
	signoff sim benches/loop_whole.toml loop --corner $(CORNER) --out build/loop_whole_$(CORNER)

# The loop bench as CI runs it: fits, calibration, settling run and a short transistor run.
loop-split: $(VENV)/ready
	signoff sim signoff/cadfrac.toml loop --corner $(CORNER) --out build/loop_$(CORNER)

logic: $(VENV)/ready
	$(PYTHON) -m cadfrac.logic_bench

# block fits and the sampled loop model at one corner
.PHONY: model
model: $(VENV)/ready
	signoff sim signoff/cadfrac.toml model --corner $(CORNER)

loop-behavioural: $(VENV)/ready
	$(PYTHON) -m cadfrac.behavioural

tables: $(VENV)/ready
	$(PYTHON) -m cadfrac.tables --corner $(CORNER)
