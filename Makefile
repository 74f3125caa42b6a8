# =============================================================================
# Makefile: receive clock PLL builds, benches and checks
# =============================================================================

PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: check test signoff loop ring lock plots crossings clean

# whole check, as CI runs it
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/pll.toml

# typical closed loop and its plots
loop: ring lock plots

ring:
	signoff sim signoff/pll.toml ring --corner $(CORNER)

lock:
	signoff sim signoff/pll.toml lock --corner $(CORNER)

plots:
	$(PYTHON) -m rxpll.plots

clean:
	rm -rf build spec
