PYTHON ?= python3

.PHONY: flow

# SEQUENCER THROUGH THE OPENROAD FLOW
flow:
	$(PYTHON) tools/flow.py
