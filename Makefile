# =============================================================================
# Makefile: receive clock PLL builds, benches and checks
# =============================================================================

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

BENCHES   := ring ring_hold tune pump blocks lock mismatch logic startup flow
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
TOP       := rxpll_logic
RECORDS   := build/records

.PHONY: setup check test lint signoff loop crossings wire-scale margins lock-whole record noise-plot noise-check layout layout-plot clean $(BENCHES)

# packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest cocotb==2.1.0

# whole check, as CI runs it; the unit tests and the lint run beside signoff
check:
	$(MAKE) --no-print-directory -j3 test lint signoff

test:
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall --top-module $(TOP) rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top $(TOP); hierarchy -check -top $(TOP); synth -top $(TOP); check -assert"

# The run's values are copied beside a record of its commit at the start and
# at the end, for the margins table. Every signoff run empties its folder
# first, so both copies are removed beforehand and a run that writes none
# leaves none. A commit or an edit during the run would leave figures of
# neither state, and the margins table refuses it.
VALUES_RECORDS := $(RECORDS)/wire_scale_1
VALUES_RECORD  := $(VALUES_RECORDS)/values.txt
VALUES_RUN     := build/signoff/pll
VALUES_COMMAND := signoff run signoff/pll.toml
commit_state    = $$(git rev-parse HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@mkdir -p $(VALUES_RECORDS)
	@rm -f $(VALUES_RECORDS)/values.csv $(VALUES_RUN)/spec/values.csv $(VALUES_RECORDS)/.status
	@{ echo "# record: signoff run at every corner, wire_scale = 1"; \
	  echo "# commit: $(commit_state)"; \
	  echo "# date: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; \
	  echo "# command: $(VALUES_COMMAND)"; } > $(VALUES_RECORD)
	{ $(CROSSING_TIME) -o $(VALUES_RECORDS)/time.txt $(VALUES_COMMAND); echo $$? > $(VALUES_RECORDS)/.status; } 2>&1 | \
	    tee -a $(VALUES_RECORD); status=$$(cat $(VALUES_RECORDS)/.status); \
	cat $(VALUES_RECORDS)/time.txt >> $(VALUES_RECORD); \
	echo "# commit at the end: $(commit_state)" >> $(VALUES_RECORD); \
	if [ -f $(VALUES_RUN)/spec/values.csv ]; then cp $(VALUES_RUN)/spec/values.csv $(VALUES_RECORDS)/values.csv; fi; \
	exit $$status

# the logic through the stock OpenROAD flow on asap7, and its picture
LAYOUT_DIR   ?= $(CURDIR)/build/layout
LAYOUT_CORES ?= 4
LAYOUT_GDS    = $(LAYOUT_DIR)/results/asap7/$(TOP)/base/6_final.gds

layout:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold the flow" >&2; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(LAYOUT_DIR) \
	    NUM_CORES=$(LAYOUT_CORES)

layout-plot:
	$(PYTHON_EXE) flow/layout_plot.py $(LAYOUT_GDS) doc/plots/logic_layout.png

# typical closed loop and its plots
loop:
	$(PYTHON) -m rxpll.ring --mid
	$(PYTHON) -m rxpll.lock --whole
	$(PYTHON) -m rxpll.plots

# every block's shortest bench once at each crossing of the corner ranges, recorded
# (make -j4 crossings runs four at a time)
CROSSING_BENCHES := ring ring_hold tune pump buffer divider bias lock
CROSSING_DIR     ?= $(CURDIR)/build/crossings
CROSSING_RUNS    := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-$(crossing)))

# GNU time records the CPU of every run, because not every bench prints its own.
CROSSING_TIME    := /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S\nwall_s = %e"

crossing_bench   = $(firstword $(subst -, ,$*))
crossing_name    = $(lastword $(subst -, ,$*))
crossing_folder  = $(CROSSING_DIR)/$(crossing_name)/$(crossing_bench)

# options of each bench; ring and ring_hold run one ngspice process at a time
CROSSING_OPTIONS_ring      = --workers 1
CROSSING_OPTIONS_ring_hold = --workers 1
CROSSING_OPTIONS_pump      = --folder $(crossing_folder)
CROSSING_OPTIONS_buffer    = --folder $(crossing_folder)
CROSSING_OPTIONS_divider   = --folder $(crossing_folder)
CROSSING_OPTIONS_bias      = --folder $(crossing_folder)

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

# A run drops its own line from failures.txt before it starts, under a lock,
# because runs side by side share the file.
$(CROSSING_RUNS): crossing-%:
	mkdir -p $(RECORDS) $(crossing_folder)
	flock $(RECORDS)/.failures.lock sh -c 'touch $(RECORDS)/failures.txt && \
	    sed -i "/^$(crossing_name) $(crossing_bench) failed$$/d" $(RECORDS)/failures.txt'
	SIGNOFF_DIR=$(crossing_folder) $(CROSSING_TIME) \
	    $(PYTHON) -m rxpll.$(crossing_bench) --corner $(crossing_name) $(CROSSING_OPTIONS_$(crossing_bench)) \
	    > $(RECORDS)/$(crossing_name)_$(crossing_bench).txt 2>&1 || \
	    flock $(RECORDS)/.failures.lock sh -c 'echo "$(crossing_name) $(crossing_bench) failed" >> $(RECORDS)/failures.txt'

# every signoff bench at wire_scale = 2 and each corner, recorded
# (make -j4 wire-scale runs four at a time; a bench with no_corners runs at tt alone)
WIRE_SCALE         := 2
WIRE_SCALE_DIR     ?= $(CURDIR)/build/wire_scale_$(WIRE_SCALE)
WIRE_SCALE_RECORDS := $(RECORDS)/wire_scale_$(WIRE_SCALE)
WIRE_SCALE_CORNERS := tt ss ff

# bench names from signoff/pll.toml, each as NAME or NAME:tt for a bench with no_corners
SIGNOFF_BENCHES := $(shell $(PYTHON) -c 'import tomllib; \
    benches = tomllib.load(open("signoff/pll.toml", "rb"))["bench"]; \
    print(" ".join(bench["name"] + ":tt" * ("no_corners" in bench) for bench in benches))')

WIRE_SCALE_RUNS := $(foreach bench,$(SIGNOFF_BENCHES),$(if $(findstring :,$(bench)),\
    wire-scale-$(firstword $(subst :, ,$(bench)))-tt,\
    $(foreach corner,$(WIRE_SCALE_CORNERS),wire-scale-$(bench)-$(corner))))

wire_bench   = $(firstword $(subst -, ,$*))
wire_corner  = $(lastword $(subst -, ,$*))
wire_folder  = $(WIRE_SCALE_DIR)/$(wire_bench)_$(wire_corner)
wire_record  = $(WIRE_SCALE_RECORDS)/$(wire_bench)_$(wire_corner).txt
wire_command = signoff sim signoff/pll.toml $(wire_bench) --corner $(wire_corner) \
    --at wire_scale=$(WIRE_SCALE) --out $(wire_folder) -j 1

.PHONY: $(WIRE_SCALE_RUNS)

# Every run goes on past a failure, and the target fails at the end if any did.
wire-scale: $(WIRE_SCALE_RUNS)
	@if [ -s $(WIRE_SCALE_RECORDS)/failures.txt ]; then \
	    echo "wire_scale = $(WIRE_SCALE) runs that failed:"; cat $(WIRE_SCALE_RECORDS)/failures.txt; exit 1; fi

# Each run has its own --out, because signoff sim of one bench at two corners
# would otherwise share build/signoff/pll.sim.BENCH and refuse the second.
# The record starts with the commit, with a mark where the worktree differs.
$(WIRE_SCALE_RUNS): wire-scale-%:
	mkdir -p $(WIRE_SCALE_RECORDS) $(wire_folder)
	flock $(WIRE_SCALE_RECORDS)/.failures.lock sh -c 'touch $(WIRE_SCALE_RECORDS)/failures.txt && \
	    sed -i "/^$(wire_bench) $(wire_corner) /d" $(WIRE_SCALE_RECORDS)/failures.txt'
	{ echo "# record: $(wire_bench) at $(wire_corner), wire_scale = $(WIRE_SCALE)"; \
	  echo "# commit: $$(git rev-parse HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes')"; \
	  echo "# date: $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; \
	  echo "# command: $(wire_command)"; } > $(wire_record)
	$(CROSSING_TIME) -a -o $(wire_record) $(wire_command) >> $(wire_record) 2>&1; status=$$?; \
	if [ $$status -ne 0 ]; then \
	    line="$(wire_bench) $(wire_corner) failed: signoff sim exit $$status, see $(wire_record)"; \
	    flock $(WIRE_SCALE_RECORDS)/.failures.lock sh -c "echo '$$line' >> $(WIRE_SCALE_RECORDS)/failures.txt"; \
	fi

# margins table from the values of make signoff and the wire_scale = 2 records, all of one
# commit with no local changes (MARGINS_OPTIONS takes --not-run ROW[:CORNER]=REASON)
MARGINS_VALUES  ?= $(VALUES_RECORDS)/values.csv
MARGINS_OPTIONS ?=

margins:
	$(PYTHON) -m rxpll.margins --values $(MARGINS_VALUES) --records $(WIRE_SCALE_RECORDS) $(MARGINS_OPTIONS)

# whole 40-cycle transistor lock run at every corner, recorded (make -j3)
lock-whole: lock-whole-tt lock-whole-ss lock-whole-ff

lock-whole-%:
	mkdir -p $(RECORDS)
	SIGNOFF_DIR=build/lock-whole/$* $(PYTHON) -m rxpll.lock --whole --corner $* \
	    > $(RECORDS)/lock_whole_$*.txt 2>&1 || echo "lock $* failed" >> $(RECORDS)/failures.txt

# the logic bench's plant record, every band's curve at tt on transistors
record:
	SIGNOFF_DIR=build/fit $(PYTHON) -m rxpll.fit --corner tt --all-bands --workers 4 --out tests/cases/plant_tt.json

# phase noise by source from a blocks bench at tt (divider counts left out)
NOISE_DIR ?= build/noise

noise-plot:
	SIGNOFF_DIR=$(NOISE_DIR) $(PYTHON) -m rxpll.blocks --corner tt --no-divider
	$(PYTHON) -m rxpll.plots --noise $(NOISE_DIR)/tt/noise/budget.csv

# seeded noise at the noise budget's own lock point against the budget, recorded
# (two workers; the fit and calibration of the blocks bench come first)
NOISE_CHECK_DIR ?= $(CURDIR)/build/noise-check

noise-check:
	mkdir -p $(RECORDS)
	touch $(RECORDS)/failures.txt && sed -i "/^noise-check tt failed$$/d" $(RECORDS)/failures.txt
	SIGNOFF_DIR=$(NOISE_CHECK_DIR) $(CROSSING_TIME) $(PYTHON) -m rxpll.noise --corner tt --workers 2 \
	    > $(RECORDS)/noise_check.txt 2>&1 || echo "noise-check tt failed" >> $(RECORDS)/failures.txt
	cat $(RECORDS)/noise_check.txt

# one signoff bench at one corner
$(BENCHES):
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
