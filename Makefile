# cadfrac: benches, tests and sign-off
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python packages live in a venv under build/, made on first use; signoff's own benches find it on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: check test signoff loop loop-split loop-behavioural vco dtc pfd cp mmd tables plots venv logic dtc-gds

check: test signoff

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration whole, with its wall time; the verdict is signoff's last line.
# One job more than the cores: signoff gives each of the three planted faults a third of the jobs, and
# with three each a fault runs its three corners side by side instead of in two rounds.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff: $(VENV)/ready build/gds/dtc.gds
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# The drawn DTC, then its own configuration (DRC, LVS, extraction and its row).
build/gds/dtc.gds: layout/dtc.py $(VENV)/ready
	$(PYTHON) layout/dtc.py --out $@

dtc-gds: build/gds/dtc.gds
	signoff run signoff/cadfrac_dtc.toml

vco dtc pfd cp mmd: $(VENV)/ready build/gds/dtc.gds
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
