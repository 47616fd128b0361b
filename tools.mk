# gm/ID tables and device sizes
PYTHON ?= python3

.PHONY: tables size

tables:
	$(PYTHON) -m polstep.tables

size:
	$(PYTHON) -m polstep.size $(BLOCK)
