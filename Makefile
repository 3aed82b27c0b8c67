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

# Every configuration whole and side by side, each with its log, wall time and CPU time; the verdict is
# signoff's last line. signoff starts SIGNOFF_JOBS bench runs at once, in the order of the locked rows, so
# the loop's three runs, CI's longest, start first. The planted faults run after the rows, each on an
# equal share of the jobs, so 9 jobs let the filter fault run the model bench at its three corners at once.
# The drawn DTC's configuration runs beside it on a few jobs of its own, since its runs are short.
SIGNOFF_JOBS ?= 9
DTC_JOBS ?= 2

signoff: $(VENV)/ready build/gds/dtc.gds
	@mkdir -p build/logs; rm -f build/logs/*.status build/logs/*.time; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=$(SIGNOFF_JOBS); [ $$name != cadfrac_dtc ] || jobs=$(DTC_JOBS); \
	  ( /usr/bin/time -f "$$config: %e s wall, %U s user, %S s system" -o build/logs/$$name.time \
	      signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	$(PYTHON) -m cadfrac.cpu_time $(foreach config,$(CONFIGS),build/logs/$(basename $(notdir $(config))).time) || status=1; \
	exit $$status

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
