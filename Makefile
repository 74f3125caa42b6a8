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

.PHONY: setup check test lint signoff loop crossings lock-whole record clean $(BENCHES)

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

# ring and ring_hold at the crossings of the corner ranges, recorded
crossings:
	mkdir -p $(RECORDS)
	for crossing in $(CROSSINGS); do \
	    for bench in ring ring_hold; do \
	        SIGNOFF_DIR=build/crossings/$$crossing $(PYTHON) -m rxpll.$$bench --corner $$crossing \
	            > $(RECORDS)/$${crossing}_$$bench.txt 2>&1 || echo "$$crossing $$bench failed" >> $(RECORDS)/failures.txt; \
	    done; \
	done

# whole 40-cycle transistor lock run at every corner, recorded (make -j3)
lock-whole: lock-whole-tt lock-whole-ss lock-whole-ff

lock-whole-%:
	mkdir -p $(RECORDS)
	SIGNOFF_DIR=build/lock-whole/$* $(PYTHON) -m rxpll.lock --whole --corner $* \
	    > $(RECORDS)/lock_whole_$*.txt 2>&1 || echo "lock $* failed" >> $(RECORDS)/failures.txt

# the logic bench's plant record, every band's curve at tt on transistors
record:
	SIGNOFF_DIR=build/fit $(PYTHON) -m rxpll.fit --corner tt --all-bands --workers 4 --out tests/cases/plant_tt.json

# one signoff bench at one corner
$(BENCHES):
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
