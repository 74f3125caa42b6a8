# =============================================================================
# Makefile: receive clock PLL builds, benches and checks
# =============================================================================

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

BENCHES   := ring ring_hold tune pump blocks lock logic
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
TOP       := rxpll_logic
RECORDS   := build/records

.PHONY: setup check test lint signoff loop crossings lock-whole record noise-plot noise-check clean $(BENCHES)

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

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/pll.toml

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

# ring with seeded device noise against the ISF estimate, recorded
noise-check:
	mkdir -p $(RECORDS)
	SIGNOFF_DIR=build/noise-check $(PYTHON) -m rxpll.noise --corner tt > $(RECORDS)/noise_check.txt 2>&1 || \
	    echo "noise-check tt failed" >> $(RECORDS)/failures.txt
	cat $(RECORDS)/noise_check.txt

# one signoff bench at one corner
$(BENCHES):
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
