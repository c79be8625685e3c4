VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.installed
DEVICES := nlvt plvt nnvt

.PHONY: setup study gds schematics netlists sizing test pending signoff check

setup: $(READY)

$(READY): pyproject.toml tools/setup
	bash tools/setup $(VENV)

study: $(READY)
	$(PYTHON) -m liens study --doc doc

gds: $(READY)
	$(PYTHON) layout/liens_sweep.py --out build/gds $(DEVICES)
	$(PYTHON) layout/cim_cells.py --out build/gds

schematics:
	bash xschem/netlist build/xschem

# rewrites the committed sizing of the column's cells
sizing: $(READY)
	$(PYTHON) sizing/cim_column.py

# rewrites the committed schematic netlists of the test structures
netlists: $(READY)
	$(PYTHON) structures/liens_sweep.py

test: $(READY) schematics gds
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed before the run, so that the verdict stays the last line.
signoff: gds schematics pending
	@command -v signoff >/dev/null || { echo "make signoff: the sign-off command signoff is not on PATH" >&2; exit 1; }
	signoff lock
	signoff run signoff/liens_devices.toml
	signoff run signoff/cim_column.toml

check: test signoff
