PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test test-python ci signoff pending channel-typical residues history-probe clean

all: rtl sequencer-cells

-include mk/*.mk

# MAIN JOB
channel-typical: all
	$(SIGNOFF) sim signoff/jacaranda.toml channel --corner tt
	$(PYTHON) tools/plot_channel.py $(BUILD)/signoff/jacaranda.sim.channel/spec/channel/tt/channel.dat doc/plots/channel_line.png

# HELD-ERROR LEDGER
# The channel bench at one corner, with each measured share of the held error.
RESIDUE_CORNER ?= ss_hot
residues: all
	$(SIGNOFF) sim signoff/jacaranda.toml channel --corner $(RESIDUE_CORNER)
	$(PYTHON) tools/residues.py $(BUILD)/signoff/jacaranda.sim.channel/spec/channel/$(RESIDUE_CORNER)/channel.dat

# HELD LEVEL AGAINST THE PREVIOUS LINE
# The uniform-field bench with the input followers' nodes saved, and what moved under the floating h.
HISTORY_CORNER ?= ss_hot
history-probe: all
	$(SIGNOFF) sim study/study.toml uniform_probe --corner $(HISTORY_CORNER)
	$(PYTHON) tools/follower_probe.py $(BUILD)/signoff/study.sim.uniform_probe/spec/uniform_probe/$(HISTORY_CORNER)/uniform_probe.dat

# TESTS
test: test-rtl test-python

test-python:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open rows in signoff/pending"; cat signoff/pending

ci: all pending signoff test

clean:
	rm -rf $(BUILD)
