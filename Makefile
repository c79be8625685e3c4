VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.installed
DEVICES := nlvt plvt nnvt

.PHONY: setup study gds netlists test pending signoff check

setup: $(READY)

$(READY): pyproject.toml tools/setup
	bash tools/setup $(VENV)

study: $(READY)
	$(PYTHON) -m liens study --doc doc

gds: $(READY)
	$(PYTHON) layout/liens_sweep.py --out build/gds $(DEVICES)

# rewrites the committed schematic netlists of the test structures
netlists: $(READY)
	$(PYTHON) structures/liens_sweep.py

test: $(READY)
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed before the run, so that the verdict stays the last line.
signoff: gds pending
	@command -v signoff >/dev/null || { echo "make signoff: the sign-off command signoff is not on PATH" >&2; exit 1; }
	signoff lock
	signoff run signoff/liens_devices.toml

check: test signoff
