# ------------------------------------------------------------------------------
# sizing.mk  gm/ID tables and chain sizing
# ------------------------------------------------------------------------------
PYTHON ?= python3
SIZING_TABLES := build/tables/nfet_01v8.npz build/tables/pfet_01v8.npz

.PHONY: tables sizing

tables: $(SIZING_TABLES)

$(SIZING_TABLES) &: py/minga/techsweep.py
	$(PYTHON) py/minga/techsweep.py

sizing: $(SIZING_TABLES)
	$(PYTHON) py/minga/sizing.py
