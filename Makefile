# IQVGA: benches, sizing, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_LOG := build/signoff/iqvga.sim.function/spec/function/tt/post.log

.PHONY: setup sim check test layout plot signoff sizing clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# function bench at tt without mismatch, then the per-code table of its post script
sim: setup
	$(SIGNOFF) sim signoff/iqvga.toml function --corner tt --samples 0
	@grep -A5 '^code ' $(FUNCTION_LOG)

check: test layout signoff

test: setup
	$(PYTHON) -m pytest -q

# drawn gain array, with its I-Q strap report
layout: setup
	$(PYTHON) layout/gain_array.py

plot: layout
	$(PYTHON) layout/plot_gain_array.py

signoff: setup layout
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

sizing: setup
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/res_unit.py
	$(PYTHON) sizing/follower_ac.py
	$(PYTHON) sizing/size.py
	$(PYTHON) sizing/trim_switch.py

clean:
	rm -rf build
