# =============================================================================
# Makefile: receive clock PLL builds, benches and checks
# =============================================================================

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: check test signoff loop ring lock clean

# whole check, as CI runs it
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/pll.toml

# typical closed loop and its plots
loop:
	$(PYTHON) -m rxpll.ring --mid
	$(PYTHON) -m rxpll.lock
	$(PYTHON) -m rxpll.plots

# one signoff bench at one corner
ring lock:
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

clean:
	rm -rf build spec
