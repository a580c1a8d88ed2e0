PYTHON ?= python3
SIGNOFF ?= signoff
BUILD ?= build
SHARES_CORES ?= 3

.PHONY: offset-shares

# BUFFER OFFSET SHARES
# Thirty fixed-seed samples of the buffer alone, then the share of each device group.
offset-shares:
	$(SIGNOFF) sim study/offset_shares.toml buffer_mismatch --corner tt --samples 30 -j $(SHARES_CORES)
	$(PYTHON) tools/offset_shares.py $(BUILD)/signoff/offset_shares.sim.buffer_mismatch/spec/buffer_mismatch --count 30
