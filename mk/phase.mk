PYTHON ?= python3

.PHONY: charge-split crossing-ls

charge-split:
	$(PYTHON) tools/charge_split.py

crossing-ls:
	$(PYTHON) tools/crossing_ls.py
