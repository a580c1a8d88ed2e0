PYTHON ?= python3
BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp

SEQBENCH_RUNS := ideal=tests/cases/model/ideal.params c1_high=tests/cases/model/c1_high.params

.PHONY: seqbench seqreset

# SEQUENCER INSIDE THE MODEL
# Both benches compile on every call, so that a patched RTL file is always the one simulated.
seqbench:
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/rtl/seqbench.vvp rtl/sequencer.sv model/channel_model.sv tests/rtl/seqbench.sv
	$(PYTHON) tools/seqbench.py $(BUILD)/rtl/seqbench.vvp $(SEQBENCH_RUNS) --vvp $(VVP)

# RESET TEST
seqreset:
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/rtl/seqreset.vvp rtl/sequencer.sv tests/rtl/seqreset.sv
	$(VVP) -N $(BUILD)/rtl/seqreset.vvp

test: seqbench seqreset
