# PALTRA build and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all check-kit lock sim test pytest signoff pending clean

all: sim

check-kit:
	@if [ -z "$$PDK_ROOT" ] || [ ! -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then \
	  echo "error: the SKY130 kit was not found; set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; fi
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH" >&2; exit 1; }

sim: check-kit
	@echo "running ac at tt"
	@signoff sim signoff/paltra.toml ac --corner tt | grep -E "^(f0|bw|best|gain)_|best_code"
	@echo "running thd at tt"
	@signoff sim signoff/paltra.toml thd --corner tt | grep -E "^(thd|vout|vbp|f_test)_"

pytest:
	@echo "running the measurement tests"
	$(PYTHON) -m pytest -q tests

signoff: check-kit
	@for config in $(CONFIGS); do \
	  echo "running signoff on $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: pending pytest signoff

clean:
	rm -rf build
