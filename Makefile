# IQVGA: benches, sizing, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_LOG := build/signoff/iqvga.sim.function/spec/function/tt/post.log
CORNER ?= tt
SIM_CORES ?= 2
SAMPLES ?= 30
MODEL_RUNS := build/signoff/iqvga.sim.model/spec/model

.PHONY: setup sim check test layout plot model model-irr model-gain trim-record error-split datasheet crossed signoff sizing flow clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Function bench at tt without mismatch, then the tables of its post script. signoff prints each
# row as met or missed and exits 1 on a miss, so the tables print either way, and the target
# fails only where the bench left no table, since then it did not run.
sim: setup layout
	@mkdir -p build/logs
	@{ $(SIGNOFF) sim signoff/iqvga.toml function --corner tt --samples 0 2>&1; echo $$? > build/logs/sim.status; } \
		| tee build/logs/sim.log
	@grep -q '^code ' $(FUNCTION_LOG) 2>/dev/null || { echo "sim: the function bench left no table"; exit 1; }
	@echo; grep -v '^[a-z_]* = ' $(FUNCTION_LOG)
	@echo; if grep -q '^row .*\(missed\|not measured\)' build/logs/sim.log; then \
		echo "Rows of the function bench missed at tt (signoff exit $$(cat build/logs/sim.status)):"; \
		grep '^row .*\(missed\|not measured\)' build/logs/sim.log; \
	else echo "Every row of the function bench is met at tt."; fi

check: test layout model signoff

test: setup model
	$(PYTHON) -m pytest -q

# drawn gain array, with its I-Q strap report
layout: setup
	$(PYTHON) layout/gain_array.py

plot: layout
	$(PYTHON) layout/plot_gain_array.py

# Verilog-A channel model; OpenVAF compiles for the host CPU unless told otherwise
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# Long model records at one corner, not run in CI. The bench runs first, and its fitted
# parameters then drive the model at a hundred points a decade.
model-irr: model
	$(SIGNOFF) sim -j $(SIM_CORES) signoff/iqvga.toml model --corner $(CORNER)
	$(PYTHON) -m measure.model_records irr --out build/model/irr_$(CORNER).csv $(MODEL_RUNS)/$(CORNER) $(MODEL_RUNS)/$(CORNER)_sample_*

model-gain: model
	$(SIGNOFF) sim signoff/iqvga.toml model --corner $(CORNER) --samples 0
	$(PYTHON) -m measure.model_records gain --out build/model/gain_$(CORNER).csv $(MODEL_RUNS)/$(CORNER)

# trim search over 30 samples at one corner, longer than CI affords outside tt
trim-record: setup layout model
	$(SIGNOFF) sim -j $(SIM_CORES) signoff/iqvga.toml trim --corner $(CORNER) --samples 30

# random I/Q error of the irr bench split by block at one corner, outside CI (about 75 CPU minutes
# at 30 samples); the table goes to build/error_split/CORNER/table.md
error-split: setup layout
	$(PYTHON) -m measure.error_split --corner $(CORNER) --samples $(SAMPLES) --jobs $(SIM_CORES)

# datasheet figures: the datasheet bench at every corner, then the plots and tables from the
# folders of a whole `signoff run signoff/iqvga.toml`, which must have run first
DATASHEET_RUN := build/signoff/iqvga/spec
datasheet: setup layout model
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		$(SIGNOFF) sim -j 1 signoff/iqvga.toml datasheet --corner $$corner --samples 0 || exit 1; \
	done
	$(PYTHON) -m measure.model_records irr --out build/model/irr_tt.csv $(DATASHEET_RUN)/model/tt $(DATASHEET_RUN)/model/tt_sample_*
	$(PYTHON) -m measure.model_records gain --out build/model/gain_tt.csv $(DATASHEET_RUN)/model/tt
	$(PYTHON) doc/plot_datasheet.py --spec $(DATASHEET_RUN)
	$(PYTHON) doc/plot_datasheet.py --spec $(DATASHEET_RUN) --tables

# each block's short benches once at the crossed corners of signoff/crossed/, outside CI
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_rlow,ss_hot_rlow,ff_cold_rhigh,ff_hot_lv_rhigh
crossed: setup layout model
	$(SIGNOFF) sim -j $(SIM_CORES) signoff/crossed/iqvga_crossed.toml irr ac hd3 load cmfb startup model trim \
		--corner $(CROSSED) --samples 0

signoff: setup layout model
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@# every configuration at once, so the small ones fill the cores that the last long runs leave
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "== $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# the gain plan reads the extracted array's wiring
sizing: setup layout
	$(SIGNOFF) extract signoff/gain_array.toml gain_array
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/res_unit.py
	$(PYTHON) sizing/follower_ac.py
	$(PYTHON) sizing/size.py
	$(PYTHON) sizing/trim_switch.py

# trim_sar through the stock OpenROAD flow, with its violations and slack
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
